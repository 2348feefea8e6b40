#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_switch.py
# Device tables of lna_bias and lna_sw
# ----------------------------------------------------------------------------
# Writes xschem/lna_bias.sch and xschem/lna_sw.sch, which are generated files:
# change a size or a connection here and run `make schematics`.
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from sheet import write

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..")

# sizing knobs
PU_W, PU_L = 8, 0.5          # pmos mirror unit, 25 uA, w in um per unit (2 fingers)
RB_W, RB_L = 1, 13.2         # beta multiplier resistor
RC_W, RC_L = 1, 30.0        # cascode level resistor
PULL_L = 40                  # start-up pull-up length
BTN, BTP = 4, 8              # boost join TG widths


def pu(n):
    return {"w": f"{PU_W * n}u", "l": f"{PU_L}u", "ng": 2 * n}


def n(w, l, ng=1):
    return {"w": f"{w}u", "l": f"{l}u", "ng": ng}


def nm(name, d, g, s, p, why):
    return ["nmos", name, p, {"D": d, "G": g, "S": s, "B": "vss"}, why]


def pm(name, d, g, s, p, why):
    return ["pmos", name, p, {"D": d, "G": g, "S": s, "B": "vdd"}, why]


def res(name, a, b, w, l, why):
    return ["rppd", name, {"w": f"{w}u", "l": f"{l}u"}, {"P": a, "M": b}, why]


def cpar(name, a, c, why="wire estimate"):
    return ["cpara", name, {"C": c}, {"c0": a, "c1": "vss"}, why]


bias = [
    # beta multiplier
    pm("MP1", "vn", "vp", "vdd", pu(1), "PMOS unit, 25 uA, L=0.5u for rout"),
    pm("MP2", "vp", "vp", "vdd", pu(1), "mirror diode, 25 uA"),
    nm("MN1", "vn", "vn", "vss", n(2, 0.13), "CG unit at 25 uA, gm tracks 1/Rb"),
    nm("MN2", "vp", "vn", "nr", n(8, 0.13, 4), "K = 4, four CG units"),
    res("RB", "nr", "vss", RB_W, RB_L, "Rb 3.46k: CG gm+gmb 20.7 mS at tt"),
    # start-up
    nm("MS1", "vp", "vst", "vss", n(2, 0.13), "injector, pulls vp low, off below 1e-4 % iref"),
    nm("MS2", "vst", "vn", "vss", n(1, 0.13), "detector, grounds vst once vn is up"),
    pm("MS3", "vst", "vn", "vdd", {"w": "0.15u", "l": f"{PULL_L}u", "ng": 1},
       "weak pull-up, 0.18 uA at ff 85C, no dead DC state"),
    # replica
    pm("MP3", "vbn", "vp", "vdd", pu(2), "2 PMOS units, 50 uA"),
    nm("MN3", "dn", "vbn", "vss", n(4, 0.13, 2), "2 CG units, CG current density"),
    nm("MN8", "vbn", "vbc", "dn", n(2, 0.13), "cascode replica, holds the CG drain level"),
    # cascode level
    pm("MP4", "vbc", "vp", "vdd", pu(2), "2 PMOS units, 50 uA"),
    nm("MN4", "vbc", "vbc", "xc", n(2, 0.13), "cascode replica, 25 uA/um"),
    res("RC", "xc", "vss", RC_W, RC_L, "Rc 7.8k: CG drain >= 0.25 V at ss 85C"),
    # sink level
    pm("MP5", "vbs", "vp", "vdd", pu(2), "2 PMOS units, 50 uA"),
    nm("MN5", "vbs", "vbs", "vss", n(5, 0.5), "SF sink unit at 50 uA gives vbs"),
    # follower level
    pm("MP6", "vbf", "vp", "vdd", pu(4), "4 PMOS units, in triode so the sink sets 50 uA"),
    nm("MN6", "vbf", "vbf", "rf", n(4, 0.13), "replica follower, 2 follower units, vbf = 1.03 V at ss -20C"),
    nm("MN7", "rf", "vbs", "vss", n(5, 0.5), "replica sink, VDS 0.41 V at ss -20C"),
    # boost enable
    nm("MC1", "chgb", "chg", "vss", n(0.5, 0.13), "local inverter"),
    pm("MC2", "chgb", "chg", "vdd", n(1, 0.13), "local inverter"),
    pm("MC3", "vpb", "vpb", "vdd", pu(4), "boost mirror diode, 100 uA"),
    pm("MC4", "vpb", "chg", "vdd", n(2, 0.13), "holds boost mirror off"),
    nm("MC6", "vpb", "gvn", "nrb", n(32, 0.13, 16), "4 copies of MN2, 100 uA"),
    res("RBB", "nrb", "vss", 4 * RB_W, RB_L, "Rb / 4, so vpb equals vp"),
    nm("MC7", "vn", "chg", "gvn", n(0.5, 0.13), "gate switch"),
    pm("MC8", "gvn", "chgb", "vn", n(1, 0.13), "gate switch"),
    nm("MC9", "gvn", "chgb", "vss", n(0.5, 0.13), "gate off"),
    # boost legs, each a 4x copy of its reference joined through a TG
    pm("MB1", "vbnb", "vpb", "vdd", pu(8), "vbn boost, 200 uA"),
    nm("MB10", "vbnb", "vbc", "dnb", n(8, 0.13, 4), "4 cascode replicas"),
    nm("MB2", "dnb", "vbnb", "vss", n(16, 0.13, 8), "8 CG units, same density"),
    nm("MT1", "vbnb", "chg", "vbn", n(BTN, 0.13), "boost join"),
    pm("MT2", "vbn", "chgb", "vbnb", n(BTP, 0.13), "boost join"),
    pm("MB3", "vbcb", "vpb", "vdd", pu(8), "vbc boost, 200 uA"),
    nm("MB4", "vbcb", "vbcb", "xcb", n(8, 0.13, 4), "4 cascode replicas"),
    res("RCB", "xcb", "vss", 4 * RC_W, RC_L, "Rc / 4"),
    nm("MT4", "vbcb", "chg", "vbc", n(BTN, 0.13), "boost join"),
    pm("MT5", "vbc", "chgb", "vbcb", n(BTP, 0.13), "boost join"),
    pm("MB5", "vbsb", "vpb", "vdd", pu(8), "vbs boost, 200 uA"),
    nm("MB6", "vbsb", "vbsb", "vss", n(20, 0.5, 4), "4 sink units"),
    nm("MT7", "vbsb", "chg", "vbs", n(BTN, 0.13), "boost join"),
    pm("MT8", "vbs", "chgb", "vbsb", n(BTP, 0.13), "boost join"),
    pm("MB7", "vbfb", "vpb", "vdd", pu(16), "vbf boost top, 16 units"),
    nm("MB8", "vbfb", "vbfb", "rfb", n(16, 0.13, 4), "4 copies of MN6"),
    nm("MB9", "rfb", "vbs", "vss", n(20, 0.5, 4), "4 sink units, 200 uA"),
    nm("MT10", "vbfb", "chg", "vbf", n(BTN, 0.13), "boost join"),
    pm("MT11", "vbf", "chgb", "vbfb", n(BTP, 0.13), "boost join"),
    # wire loads
    cpar("CW1", "vp", "10f"), cpar("CW2", "vn", "5f"), cpar("CW3", "vbn", "10f"),
    cpar("CW4", "vbc", "10f"), cpar("CW5", "vbs", "10f"), cpar("CW6", "vbf", "10f"),
    cpar("CW7", "vst", "2f"), cpar("CW8", "vpb", "10f"),
]

bias_ports = [("vdd", "inout"), ("vss", "inout"), ("chg", "in"), ("vp", "inout"), ("vn", "inout"),
              ("vst", "inout"), ("vbn", "out"), ("vbc", "out"), ("vbs", "out"), ("vbf", "out")]

TGN, TGP = 10, 20
sw = [
    # input inverters
    nm("MI1", "enb", "bias_en", "vss", n(1, 0.13), "input inverter"),
    pm("MI2", "enb", "bias_en", "vdd", n(2, 0.13), "input inverter"),
    nm("MI3", "en", "enb", "vss", n(1, 0.13), "vdd-level bias_en"),
    pm("MI4", "en", "enb", "vdd", n(2, 0.13), "vdd-level bias_en"),
    nm("MI5", "chgb", "charge", "vss", n(1, 0.13), "input inverter"),
    pm("MI6", "chgb", "charge", "vdd", n(2, 0.13), "input inverter"),
    nm("MI7", "chg", "chgb", "vss", n(2, 0.13), "drives TG and boost gates"),
    pm("MI8", "chg", "chgb", "vdd", n(4, 0.13), "drives TG and boost gates"),
    # park switches
    pm("MK1", "vp", "en", "vdd", n(2, 0.13), "park vp at vdd"),
    nm("MK2", "vn", "enb", "vss", n(1, 0.13), "park vn at vss"),
    nm("MK3", "vst", "enb", "vss", n(1, 0.13), "park injector off"),
    nm("MK4", "vg", "enb", "vss", n(2, 0.13), "park vg"),
    nm("MK5", "vc", "enb", "vss", n(2, 0.13), "park vc"),
    nm("MK6", "vs", "enb", "vss", n(2, 0.13), "park vs"),
    nm("MK7", "sg", "enb", "vss", n(2, 0.13), "park sg"),
    ["cmim", "CK", {"w": "3.65u", "l": "3.65u"}, {"c0": "en", "c1": "vst"},
     "20 fF release kick on vst"],
    # transmission gates
    nm("MT1", "vbn", "chg", "vg", n(TGN, 0.13, 5), "TG sized at ss -20C 1.08V"),
    pm("MT2", "vg", "chgb", "vbn", n(TGP, 0.13, 10), "TG sized at ss -20C 1.08V"),
    nm("MT3", "vbc", "chg", "vc", n(TGN, 0.13, 5), "TG sized at ss -20C 1.08V"),
    pm("MT4", "vc", "chgb", "vbc", n(TGP, 0.13, 10), "TG sized at ss -20C 1.08V"),
    nm("MT5", "vbs", "chg", "vs", n(TGN, 0.13, 5), "TG sized at ss -20C 1.08V"),
    pm("MT6", "vs", "chgb", "vbs", n(TGP, 0.13, 10), "TG sized at ss -20C 1.08V"),
    nm("MT7", "vbf", "chg", "sg", n(TGN, 0.13, 5), "TG sized at ss -20C 1.08V"),
    pm("MT8", "sg", "chgb", "vbf", n(TGP, 0.13, 10), "TG sized at ss -20C 1.08V"),
    # wire loads
    cpar("CW1", "en", "5f"), cpar("CW2", "enb", "5f"), cpar("CW3", "chg", "10f"), cpar("CW4", "chgb", "5f"),
]
sw_ports = [("vdd", "inout"), ("vss", "inout"), ("bias_en", "in"), ("charge", "in"), ("chg", "out"),
            ("vp", "inout"), ("vn", "inout"), ("vst", "inout"), ("vbn", "in"), ("vg", "inout"),
            ("vbc", "in"), ("vc", "inout"), ("vbs", "in"), ("vs", "inout"), ("vbf", "in"), ("sg", "inout")]

write(f"{OUT}/lna_bias.sch", "lna_bias.sch", "Constant-gm bias, start-up, references, boost legs",
      bias_ports, bias)
write(f"{OUT}/lna_sw.sch", "lna_sw.sch", "Power-down park switches and fast-charge gates",
      sw_ports, sw)
