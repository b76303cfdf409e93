"""Writes benches/ota_ac.sp, the loop-gain bench of both OTAs: python3 benches/ota_ac.py benches/ota_ac.sp"""

import sys


def mos_geom(w):
    a = round(0.29 * w, 4); p = round(2 * (w + 0.29), 4)
    return f"ad={a:g} as={a:g} pd={p:g} ps={p:g}"

def tg(name, a, b, closed):
    on, off = ("vdd", "0") if closed else ("0", "vdd")
    return [f"x{name}n {a} {on} {b} 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 {mos_geom(4)}",
            f"x{name}p {a} {off} {b} vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 {mos_geom(14)}"]

MIM = {"cs1": 15.66, "ci1": 31.47, "cs2": 11.03, "cdac": 5.44, "ci2": 17.17}

def cap(name, top, bottom, kind):
    w = MIM[kind]
    return [f"x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w} l={w}"]

def dut(k, config, mode):
    """k: tag, config: int1 hold1 int2 hold2, mode: d (whole ota, differential) or c (split, common mode)."""
    full = config.startswith("int")
    first = config.endswith("1")
    phase1 = config in ("hold1", "int2")
    pre = "vdd" if phase1 else "0"
    preb = "0" if phase1 else "vdd"
    xfer = "0" if phase1 else "vdd"
    xferb = "vdd" if phase1 else "0"
    sn = -1 if mode == "d" else 1
    L = []
    label = {"int1": "first ota integrating, phase 2, full bias", "hold1": "first ota holding, phase 1, floor bias",
             "int2": "second ota integrating, phase 1, full bias", "hold2": "second ota holding, phase 2, floor bias"}[config]
    L.append(f"* {label}, {'differential' if mode == 'd' else 'common-mode'} probe")
    L.append(f"vcm_{k} vcms_{k} 0 {{vcm}}")
    L.append(f"rcm_{k} vcms_{k} cm_{k} 100")
    L.append(f"vrp_{k} rps_{k} 0 1.35")
    L.append(f"rrp_{k} rps_{k} rp_{k} 100")
    L.append(f"vrn_{k} rns_{k} 0 0.45")
    L.append(f"rrn_{k} rns_{k} rn_{k} 100")
    L.append(f"xb_{k} vdd 0 iref_{k} 0 {'vdd' if full else '0'} vbn_{k} vbp_{k} vcasn_{k} vcasp_{k} vrep_{k} en_{k} enb_{k} bias_branch")
    bias = f"vbn_{k} vbp_{k} vcasn_{k} vcasp_{k}"
    if mode == "d":
        L.append(f"xo_{k} vdd 0 sp_{k} sn_{k} op_{k} on_{k} cmfb_{k} cm_{k} {pre} {preb} {xfer} {xferb} 0 vdd {bias} vrep_{k} en_{k} enb_{k} ota")
    else:
        L.append(f"xa_{k} vdd 0 sp_{k} sn_{k} op_{k} on_{k} cmfb_{k} {bias} en_{k} enb_{k} ota_amp")
        L.append(f"xc_{k} vdd 0 lp_{k} ln_{k} cmfb_{k} cm_{k} vrep_{k} {pre} {preb} {xfer} {xferb} 0 vdd ota_cmfb")
    L.append(f"vpr_{k} lp_{k} op_{k} dc 0 ac {{kv}}")
    L.append(f"vnr_{k} ln_{k} on_{k} dc 0 ac {{{sn}*kv}}")
    L.append(f"ipr_{k} 0 op_{k} dc 0 ac {{ki}}")
    L.append(f"inr_{k} 0 on_{k} dc 0 ac {{{sn}*ki}}")
    L.append(f"bcs_{k} cs_{k} 0 v = v(vrep_{k}) + 100*((v(lp_{k}) + v(ln_{k}))/2 - v(cm_{k}) - dcm)")
    L.append(f"rcs_{k} cs_{k} cmfb_{k} 1g")
    for side, other, ref, refo in (("p", "n", "rp", "rn"), ("n", "p", "rn", "rp")):
        s, l, lo = f"s{side}_{k}", f"l{side}_{k}", f"l{other}_{k}"
        t, b, cm = f"t{side}_{k}", f"b{side}_{k}", f"cm_{k}"
        L.append(f"rdc{side}_{k} {s} {lo} 1g")
        L += tg(f"rs{side}_{k}", s, cm, False)
        L += tg(f"ro{side}_{k}", l, cm, False)
        if first:
            L += cap(f"ci{side}_{k}", s, lo, "ci1")
            L += cap(f"cs{side}_{k}", t, b, "cs1")
            L += tg(f"st{side}_{k}", s, t, not phase1)
            L += tg(f"tv{side}_{k}", t, cm, phase1)
            L += tg(f"br{side}_{k}", b, f"{ref}_{k}", not phase1)
            L += tg(f"bo{side}_{k}", b, f"{refo}_{k}", False)
            L += tg(f"bx{side}_{k}", b, cm, phase1)
            b2, t2 = f"u{side}_{k}", f"v{side}_{k}"
            L += tg(f"ub{side}_{k}", l, b2, not phase1)
            L += cap(f"cu{side}_{k}", t2, b2, "cs2")
            L += tg(f"uv{side}_{k}", b2, cm, phase1)
            L += tg(f"vt{side}_{k}", t2, cm, True)
        else:
            d = f"d{side}_{k}"
            L += cap(f"ci{side}_{k}", s, lo, "ci2")
            L += cap(f"cs{side}_{k}", t, b, "cs2")
            L += cap(f"cd{side}_{k}", t, d, "cdac")
            L += tg(f"st{side}_{k}", s, t, phase1)
            L += tg(f"tv{side}_{k}", t, cm, not phase1)
            L += tg(f"bv{side}_{k}", b, cm, True)
            L += tg(f"dr{side}_{k}", d, f"{ref}_{k}", phase1)
            L += tg(f"do{side}_{k}", d, f"{refo}_{k}", False)
            L += tg(f"dv{side}_{k}", d, cm, not phase1)
            L.append(f"xq{side}_{k} 0 {l} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 {mos_geom(3)}")
    return L

def main(path):
    configs = ["int1", "hold1", "int2", "hold2"]
    out = ["* ota_ac: loop gain of the ota in both integrators by Tian's method, written by benches/ota_ac.py", ""]
    out += [
        "* Every configuration holds one ota with its own bias branch and kit loads, its switches",
        "* held by DC gate levels. The probe (vpr, vnr in series, ipr, inr into the ota side) breaks",
        "* both outputs. The cmfb loop closes inside the ota, so the common-mode configurations hold",
        "* its amplifier and cmfb network as two parts with the probe between them.",
        "* The 1 GOhm resistors set the DC of the summing nodes and of the cmfb node only, and the",
        "* common-mode sense reads the probe's load side so that it lies inside the measured loop.",
        "",
        ".param vcm=0.9 dcm=0 kv=1 ki=0",
        "vdd vdd 0 {vdd}",
        "",
    ]
    tags = []
    for mode in ("d", "c"):
        for c in configs:
            k = f"{c}{mode}"
            tags.append((k, c, mode))
            out += dut(k, c, mode) + [""]
    # one bias core feeds the branches of two configurations
    out.append("* bias cores, each feeding two configurations")
    for index in range(0, len(tags), 2):
        first, second = tags[index][0], tags[index + 1][0]
        out.append(f"xcore_{first} vdd 0 0 iref_{first} iref_{second} bias_core")
    out.append("")
    # control
    out.append(".control")
    out += ["set wr_singlescale", "set wr_vecnames", "op"]
    out.insert(len(out) - 3, "* operating point, then the voltage and the current run of the probe")
    names = []
    for k, c, m in tags:
        out.append(f"let cm_out_{k} = (v(op_{k}) + v(on_{k}))/2")
        out.append(f"let vcm_{k} = v(cm_{k})")
        names += [f"cm_out_{k}", f"vcm_{k}"]
    out.append("wrdata ota_op.txt " + " ".join(names))
    out.append("ac dec 20 0.1 10g")
    cols = []
    for k, c, m in tags:
        if m == "d":
            out.append(f"let va = v(op_{k}) - v(on_{k})")
            out.append(f"let vb = v(lp_{k}) - v(ln_{k})")
        else:
            out.append(f"let va = (v(op_{k}) + v(on_{k}))/2")
            out.append(f"let vb = (v(lp_{k}) + v(ln_{k}))/2")
        out.append(f"let va_re_{k} = real(va)")
        out.append(f"let va_im_{k} = imag(va)")
        out.append(f"let vb_re_{k} = real(vb)")
        out.append(f"let vb_im_{k} = imag(vb)")
        cols += [f"va_re_{k}", f"va_im_{k}", f"vb_re_{k}", f"vb_im_{k}"]
    out.append("wrdata tian_v.txt " + " ".join(cols))
    out += ["alterparam kv=0", "alterparam ki=1", "reset", "ac dec 20 0.1 10g"]
    cols = []
    for k, c, m in tags:
        sign = "+" if m == "d" else "-"
        out.append(f"let ib = (-i(vpr_{k}) {sign} i(vnr_{k}))/2")
        out.append(f"let ib_re_{k} = real(ib)")
        out.append(f"let ib_im_{k} = imag(ib)")
        cols += [f"ib_re_{k}", f"ib_im_{k}"]
    out.append("wrdata tian_i.txt " + " ".join(cols))
    out += [".endc", "", ".end"]
    open(path, "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
