# =============================================================================
# div.py  phase-frequency detector and TSPC divider cells
# =============================================================================

from .sheet import Sheet, source_name

SOURCE = source_name(__file__)
TITLE_Y = -360

# Kit cells and fin counts
FLOP     = "DFFASRHQNx1_ASAP7_75t_L"
NAND     = "NAND2x1_ASAP7_75t_L"
DELAY    = "INVx2_ASAP7_75t_L"
CLEAR    = "NOR2x1p5_ASAP7_75t_L"
STAGES   = 3
PASS_FIN = 2
OUT_FIN  = 3


def new_sheet(cell, about, ports):
    sheet = Sheet(cell, about, SOURCE, TITLE_Y, note_style=(-40, 70, 0.2), turn_labels=True)
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, 200 * index, -260)
    return sheet


def nmos(sheet, name, x, y, drain, gate, source, fins, note):
    sheet.fet("nfet", name, x, y, "20n", fins, {"d": drain, "g": gate, "s": source, "b": "vss"}, note)


def pmos(sheet, name, x, y, drain, gate, source, fins, note):
    sheet.fet("pfet", name, x, y, "20n", fins, {"d": drain, "g": gate, "s": source, "b": "vdd"}, note)


# =============================================================================
# pfd
# =============================================================================

def pfd():
    sheet = new_sheet("pfd", "tri-state phase-frequency detector",
                      [("ipin", "ref"), ("ipin", "div"), ("ipin", "clear"), ("opin", "up"), ("opin", "upb"),
                       ("opin", "dn"), ("opin", "dnb"), ("iopin", "vdd"), ("iopin", "vss")])

    # edge flops
    sheet.text("edge flops", 120, -120)
    sheet.kit(FLOP, "XUP", 200, 0, {"CLK": "ref", "D": "vss", "RESETN": "vdd", "SETN": "rstn", "QN": "upi"},
              "x1: kit flop, D low, QN is UP")
    sheet.kit(FLOP, "XDN", 200, 400, {"CLK": "div", "D": "vss", "RESETN": "vdd", "SETN": "rstn", "QN": "dni"},
              "x1: twin of XUP")
    sheet.text("D is tied low and the flops are cleared through SETN, because set to QN", 120, 560, 0.25)
    sheet.text("is about 13 ps faster than reset to QN and keeps tau inside its window", 120, 590, 0.25)

    # reset path
    sheet.text("reset path", 520, -120)
    sheet.kit(NAND, "XBOTH", 600, 0, {"A": "upi", "B": "dni", "Y": "bothb"}, "x1: low while up and dn are both high")
    net = "bothb"
    for stage in range(1, STAGES + 1):
        out = "both" if stage == STAGES else f"chain{stage}"
        sheet.kit(DELAY, f"XD{stage}", 600 + 200 * stage, 0, {"A": net, "Y": out}, "x2: chain stage, sets tau")
        net = out
    sheet.kit(CLEAR, "XCLR", 800 + 200 * STAGES, 0, {"A": net, "B": "clear", "Y": "rstn"},
              "x1p5: drives both SETN pins")

    # complementary outputs
    sheet.text("complementary outputs", 120, 680)
    for name, row, state in (("up", 800, "upi"), ("dn", 1400, "dni")):
        inverted, passed, tag = f"{name}n", f"{name}p", name[0].upper()
        pmos(sheet, f"NP{tag}1", 200,  row,       inverted,    state,    "vdd", PASS_FIN,
             f"{PASS_FIN} fins: delay matches the pass gate")
        nmos(sheet, f"N{tag}1",  200,  row + 200, inverted,    state,    "vss", PASS_FIN,
             f"{PASS_FIN} fins: delay matches the pass gate")
        nmos(sheet, f"N{tag}2",  600,  row,       passed,      "vdd",    state, PASS_FIN,
             f"{PASS_FIN} fins: always-on pass gate")
        pmos(sheet, f"NP{tag}2", 600,  row + 200, passed,      "vss",    state, PASS_FIN,
             f"{PASS_FIN} fins: always-on pass gate")
        pmos(sheet, f"NP{tag}3", 1000, row,       name,        inverted, "vdd", OUT_FIN,
             f"{OUT_FIN} fins: drives the pump switch driver")
        nmos(sheet, f"N{tag}3",  1000, row + 200, name,        inverted, "vss", OUT_FIN,
             f"{OUT_FIN} fins: drives the pump switch driver")
        pmos(sheet, f"NP{tag}4", 1400, row,       f"{name}b",  passed,   "vdd", OUT_FIN,
             f"{OUT_FIN} fins: same drive as the true output")
        nmos(sheet, f"N{tag}4",  1400, row + 200, f"{name}b",  passed,   "vss", OUT_FIN,
             f"{OUT_FIN} fins: same drive as the true output")
    return sheet


# =============================================================================
# TSPC flop core
# =============================================================================

def flop(sheet, data, state, fins, reset=None):
    sheet.text("input stage", 120, -120)
    pmos(sheet, "NP1", 200, 0,   "x1", data,  "vdd", fins["in"], "2 fins: stacked pull-up of stage 1")
    pmos(sheet, "NP2", 200, 200, "a",  "clk", "x1",  fins["in"], "2 fins: matches NP1 in the stack")
    nmos(sheet, "N1",  200, 400, "a",  data,  "vss", fins["in"], "2 fins: discharges a in clk low")

    sheet.text("precharge stage", 520, -120)
    pmos(sheet, "NP3", 600, 0,   "b", "clk", "vdd", fins["pre"],  "2 fins: precharges b in clk low")
    nmos(sheet, "N2",  600, 200, "b", "a",   "y",   fins["eval"], "3 fins: two-high evaluate stack")
    nmos(sheet, "N3",  600, 400, "y", "clk", "vss", fins["eval"], "3 fins: two-high evaluate stack")

    sheet.text("output stage", 920, -120)
    pmos(sheet, "NP4", 1000, 0, state, "b", "vdd", fins["out"], "3 fins: pulls the state node up")
    if reset:
        nmos(sheet, "N4",  1000, 200, state, "clk", "z",   fins["stack"], "4 fins: three-high stack with reset")
        nmos(sheet, "N5",  1000, 400, "z",   "b",   "w",   fins["stack"], "4 fins: three-high stack with reset")
        nmos(sheet, "NR",  1000, 600, "w",   reset, "vss", fins["stack"], "4 fins: series reset at the stack foot")
        pmos(sheet, "NPR", 1400, 600, state, reset, "vdd", 1,             "1 fin: reset pull-up, speed not needed")
    else:
        nmos(sheet, "N4", 1000, 200, state, "clk", "z",   fins["stack"], "3 fins: two-high stack")
        nmos(sheet, "N5", 1000, 400, "z",   "b",   "vss", fins["stack"], "3 fins: two-high stack")

    sheet.text("output buffers", 1720, -120)
    pmos(sheet, "NPQ",  1800, 0,   "q",  state, "vdd", fins["buf"], "2 fins: light load on the state node")
    nmos(sheet, "NQ",   1800, 200, "q",  state, "vss", fins["buf"], "2 fins: light load on the state node")
    pmos(sheet, "NPQB", 2200, 0,   "qb", "q",   "vdd", fins["buf"], "2 fins: matches the q buffer")
    nmos(sheet, "NQB",  2200, 200, "qb", "q",   "vss", fins["buf"], "2 fins: matches the q buffer")


def tspc_dff():
    sheet = new_sheet("tspc_dff", "true single-phase clock flip-flop",
                      [("ipin", "clk"), ("ipin", "d"), ("opin", "q"), ("opin", "qb"), ("iopin", "vdd"),
                       ("iopin", "vss")])
    flop(sheet, "d", "state", dict(zip(["in", "pre", "eval", "out", "stack", "buf"], [2, 2, 3, 3, 3, 2])))
    return sheet


def div2():
    sheet = new_sheet("div2", "TSPC divide-by-2 with active-low reset",
                      [("ipin", "clk"), ("ipin", "rstb"), ("opin", "q"), ("opin", "qb"), ("iopin", "vdd"),
                       ("iopin", "vss")])
    flop(sheet, "fb", "fb", dict(zip(["in", "pre", "eval", "out", "stack", "buf"], [2, 2, 3, 3, 4, 2])),
         reset="rstb")
    sheet.text("fb is the state node and the toggle input, so rstb low holds q low.", 120, 800, 0.25)
    sheet.text("Releasing rstb while clk is high toggles q at once, so the counter must", 120, 830, 0.25)
    sheet.text("still be in restart when rstb is released.", 120, 860, 0.25)
    return sheet


CELLS = {
    "pfd":      pfd,
    "div2":     div2,
    "tspc_dff": tspc_dff,
}
