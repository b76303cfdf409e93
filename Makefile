CONFIG := signoff/modulator.toml

.PHONY: all setup test budget tt timing signoff ci clean

all: test budget

setup:
	python3 -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

test: setup
	mkdir -p build
	python3 -m pytest -q

budget:
	python3 -m model.budget

# the whole modulator at the typical corner, the three dc tests
tt:
	signoff sim $(CONFIG) dc --corner tt --samples 0

# cost of a 10-clock dc run at the slow corner
timing:
	DC_CLOCKS=10 signoff sim $(CONFIG) dc --corner slow --at dc=0 --samples 0

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
