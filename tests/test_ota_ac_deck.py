import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_deck_is_what_its_generator_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/ota_ac.py"), str(tmp_path / "ota_ac.sp")], check=True)
    assert (tmp_path / "ota_ac.sp").read_text() == (ROOT / "benches/ota_ac.sp").read_text()
