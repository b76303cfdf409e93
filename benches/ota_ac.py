"""Writes benches/ota_ac.sp, the loop-gain bench of both OTAs: python3 benches/ota_ac.py benches/ota_ac.sp"""

import sys


def dut(k, config, mode):
    """k: tag, config: int1 hold1 int2 hold2, mode: d (whole ota, differential) or c (split, common mode)."""
    full = config.startswith("int")
    first = config.endswith("1")
    phase1 = config in ("hold1", "int2")
    high, low = "vdd", "0"
    p1, p2 = (high, low) if phase1 else (low, high)
    p1b, p2b = (low, high) if phase1 else (high, low)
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
    L.append(f"xb_{k} vdd 0 iref_{k} 0 {'vdd' if full else '0'} vbn_{k} vbp_{k} vcasn_{k} vcasp_{k} vrep_{k} en_{k} enb_{k} fosca_bias_branch")
    bias = f"vbn_{k} vbp_{k} vcasn_{k} vcasp_{k}"
    if mode == "d":
        L.append(f"xo_{k} vdd 0 sp_{k} sn_{k} op_{k} on_{k} cmfb_{k} cm_{k} {p1} {p1b} {p2} {p2b} 0 vdd {bias} vrep_{k} en_{k} enb_{k} fosca_ota")
    else:
        L.append(f"xa_{k} vdd 0 sp_{k} sn_{k} op_{k} on_{k} cmfb_{k} {bias} en_{k} enb_{k} fosca_ota_amp")
        L.append(f"xc_{k} vdd 0 lp_{k} ln_{k} cmfb_{k} cm_{k} vrep_{k} {p1} {p1b} {p2} {p2b} 0 vdd fosca_ota_cmfb")
    L.append(f"vpr_{k} lp_{k} op_{k} dc 0 ac {{kv}}")
    L.append(f"vnr_{k} ln_{k} on_{k} dc 0 ac {{{sn}*kv}}")
    L.append(f"ipr_{k} 0 op_{k} dc 0 ac {{ki}}")
    L.append(f"inr_{k} 0 on_{k} dc 0 ac {{{sn}*ki}}")
    L.append(f"bcs_{k} cs_{k} 0 v = v(vrep_{k}) + 100*((v(lp_{k}) + v(ln_{k}))/2 - v(cm_{k}) - dcm)")
    L.append(f"rcs_{k} cs_{k} cmfb_{k} 1g")
    L.append(f"rdcp_{k} sp_{k} ln_{k} 1g")
    L.append(f"rdcn_{k} sn_{k} lp_{k} 1g")
    # the integrator's own switches and capacitors, phases held; y = 1 selects refp on the positive side
    phases = f"{p1} {p1b} {p1} {p1b} {p2} {p2b} {p2} {p2b} 0 vdd"
    refs = f"rp_{k} rn_{k} cm_{k} vdd 0"
    if first:
        L.append(f"xn1_{k} vdd 0 cm_{k} cm_{k} {refs} ln_{k} lp_{k} sp_{k} sn_{k} {phases} fosca_integrator1_network")
        L.append(f"xn2_{k} vdd 0 ln_{k} lp_{k} {refs} qp_{k} qn_{k} tp_{k} tn_{k} {phases} fosca_integrator2_network")
        L.append(f"rqp_{k} qp_{k} cm_{k} 1g")
        L.append(f"rqn_{k} qn_{k} cm_{k} 1g")
        L.append(f"rtp_{k} tp_{k} cm_{k} 1g")
        L.append(f"rtn_{k} tn_{k} cm_{k} 1g")
    else:
        L.append(f"xn2_{k} vdd 0 cm_{k} cm_{k} {refs} ln_{k} lp_{k} sp_{k} sn_{k} {phases} fosca_integrator2_network")
        L.append(f"xq_{k} vdd 0 ln_{k} lp_{k} 0 vdd qy_{k} qyb_{k} qr_{k} fosca_comparator")
    return L

def main(path):
    configs = ["int1", "hold1", "int2", "hold2"]
    out = ["* ota_ac: loop gain of the ota in both integrators by Tian's method, written by benches/ota_ac.py", "",
           ".include ../spice/fosca_ota.spice", ".include ../spice/fosca_integrator1.spice",
           ".include ../spice/fosca_integrator2.spice", ""]
    out += [
        "* Every configuration holds one ota with its own bias branch and, as its load, the",
        "* integrators' own switch and capacitor networks with their phases held by DC levels.",
        "* The probe (vpr, vnr in series, ipr, inr into the ota side) breaks both outputs. The cmfb",
        "* loop closes inside the ota, so the common-mode configurations hold its amplifier and cmfb",
        "* network as two parts with the probe between them.",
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
    # each core feeds one configuration of each ota from that ota's own output, since they differ
    out.append("* bias cores, each feeding one configuration of either ota")
    for mode in ("d", "c"):
        for state in ("int", "hold"):
            first, second = f"{state}1{mode}", f"{state}2{mode}"
            out.append(f"xcore_{first} vdd 0 0 iref_{first} iref_{second} fosca_bias_core")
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
