# =============================================================================
# out.py  output clock gate and PHY clock driver cells
# =============================================================================

from .sheet import Sheet, source_name

SOURCE = source_name(__file__)
TITLE_Y = -360
PORT_KINDS = {"in": "ipin", "out": "opin", "io": "iopin"}
UNIT_LETTERS = "abcdefghijklmnop"

# Fin counts
GATE = dict(nand_p=2, nand_n=3, og_p=2, og_n=2)
BUF = dict(first_units_p=3, first_units_n=3, last_units_p=12, last_units_n=10,
           first_note_p="2 fins: 3 units, fanout 4 to output stage",
           first_note_n="2 fins: 3 units, fanout 4 to output stage",
           last_note_p="2 fins: 12 units, 20 ps rise into 20 fF",
           last_note_n="2 fins: 10 units, fall matched to rise")


def new_sheet(cell, about, ports):
    sheet = Sheet(cell, about, SOURCE, TITLE_Y, note_style=(-40, 45, 0.2))
    for index, (kind, net) in enumerate(ports):
        sheet.port(PORT_KINDS[kind], net, 0 if kind == "in" else 1200, -280 + 40 * index)
    return sheet


def heading(sheet, words, x, y):
    sheet.text(words, x, y)
    sheet.rule(x, y + 40, 1500)


def fet(sheet, kind, name, x, y, drain, gate, source, bulk, fins, note):
    if kind == "n":
        sheet.fet("nfet", name, x, y, "20n", fins, {"d": drain, "g": gate, "s": source, "b": bulk}, note)
    else:
        sheet.fet("pfet", name, x, y, "20n", fins, {"s": source, "g": gate, "d": drain, "b": bulk}, note)


# =============================================================================
# outgate
# =============================================================================

def latch(sheet, y, title, first, data, store, out, open_n, open_p, hold_n, hold_p, keep, out_fins, out_note):
    heading(sheet, title, 0, y - 100)
    names = [f"N{first + index}" for index in range(8)]
    fet(sheet, "n", names[0], 0,   y + 150, store,       open_n, data,        "vss", 1, "1 fin: pass gate, keeper clocked off")
    fet(sheet, "p", names[1], 0,   y,       store,       open_p, data,        "vdd", 1, "1 fin: pass gate, keeper clocked off")
    fet(sheet, "n", names[2], 400, y + 150, out,         store,  "vss",       "vss", out_fins, out_note)
    fet(sheet, "p", names[3], 400, y,       out,         store,  "vdd",       "vdd", out_fins, out_note)
    fet(sheet, "p", names[4], 800, y - 50,  keep + "p",  out,    "vdd",       "vdd", 1, "1 fin: minimum keeper")
    fet(sheet, "p", names[5], 800, y + 100, store,       hold_p, keep + "p",  "vdd", 1, "1 fin: keeper off while open")
    fet(sheet, "n", names[6], 800, y + 250, store,       hold_n, keep + "n",  "vss", 1, "1 fin: keeper off while open")
    fet(sheet, "n", names[7], 800, y + 400, keep + "n",  out,    "vss",       "vss", 1, "1 fin: minimum keeper")


def outgate():
    size = GATE
    sheet = new_sheet("outgate", "glitch-free clock gate, one phase",
                      [("in", "clk"), ("in", "en"), ("out", "gclk"), ("io", "vdd"), ("io", "vss")])

    heading(sheet, "clock phases and enable input", 0, -100)
    fet(sheet, "n", "N1", 0,   150, "clkb", "clk",  "vss", "vss", 2, "2 fins: fast clkb closes latches")
    fet(sheet, "p", "N2", 0,   0,   "clkb", "clk",  "vdd", "vdd", 2, "2 fins: fast clkb closes latches")
    fet(sheet, "n", "N3", 400, 150, "clkd", "clkb", "vss", "vss", 1, "1 fin: late clkd opens second latch")
    fet(sheet, "p", "N4", 400, 0,   "clkd", "clkb", "vdd", "vdd", 1, "1 fin: late clkd opens second latch")
    fet(sheet, "n", "N5", 800, 150, "enb",  "en",   "vss", "vss", 1, "1 fin: light load on logic cell")
    fet(sheet, "p", "N6", 800, 0,   "enb",  "en",   "vdd", "vdd", 1, "1 fin: light load on logic cell")

    latch(sheet, 600, "first latch, open while clk low", 7, "enb", "a", "aq",
          "clkb", "clk", "clk", "clkb", "ka", 1, "1 fin: drives next pass gate only")
    latch(sheet, 1300, "second latch, open while clk high", 15, "aq", "m", "mq",
          "clkd", "clkb", "clkb", "clkd", "km", 1, "1 fin: drives next pass gate only")
    latch(sheet, 2000, "third latch, open while clk low", 23, "mq", "s", "ens",
          "clkb", "clk", "clk", "clkb", "ks", 2, "2 fins: drives four NAND gates")

    # output AND
    y = 2700
    heading(sheet, "output AND, repeated units", 0, y - 100)
    units = "ab"
    nand_n, nand_p, gate_n, gate_p = size["nand_n"], size["nand_p"], size["og_n"], size["og_p"]
    for index, unit in enumerate(units):
        x = 800 * index
        fet(sheet, "n", f"N31{unit}", x,       y + 150, "gb",  "clk", "mid", "vss", nand_n,
            f"{nand_n} fins: stack matches rise to fall delay")
        fet(sheet, "n", f"N32{unit}", x,       y + 300, "mid", "ens", "vss", "vss", nand_n,
            f"{nand_n} fins: stack, static while enabled")
        fet(sheet, "p", f"N33{unit}", x,       y,       "gb",  "clk", "vdd", "vdd", nand_p,
            f"{nand_p} fins: sets gclk fall delay")
        fet(sheet, "p", f"N34{unit}", x + 400, y,       "gb",  "ens", "vdd", "vdd", 1,
            "1 fin: holds gb high when gated")
    for index, unit in enumerate(units):
        x = 1600 + 400 * index
        fet(sheet, "n", f"N35{unit}", x, y + 150, "gclk", "gb", "vss", "vss", gate_n,
            f"{gate_n} fins: two units drive outbuf input")
        fet(sheet, "p", f"N36{unit}", x, y,       "gclk", "gb", "vdd", "vdd", gate_p,
            f"{gate_p} fins: two units drive outbuf input")
    return sheet


# =============================================================================
# outbuf
# =============================================================================

def outbuf():
    size = BUF
    sheet = new_sheet("outbuf", "clock driver into the PHY load",
                      [("in", "in"), ("out", "out"), ("io", "vdd"), ("io", "vss")])
    stages = (("first stage", "in", "mid", "first", 1), ("output stage", "mid", "out", "last", 3))
    for row, (title, gate, drain, key, number) in enumerate(stages):
        y = 500 * row
        heading(sheet, title, 0, y - 100)
        count_p, count_n = size[key + "_units_p"], size[key + "_units_n"]
        for index in range(count_p):
            note = size[key + "_note_p"] if index == 0 else f"2 fins: matched unit of {count_p}"
            fet(sheet, "p", f"N{number + 1}{UNIT_LETTERS[index]}", 400 * index, y, drain, gate, "vdd", "vdd",
                2, note)
        for index in range(count_n):
            note = size[key + "_note_n"] if index == 0 else f"2 fins: matched unit of {count_n}"
            fet(sheet, "n", f"N{number}{UNIT_LETTERS[index]}", 400 * index, y + 150, drain, gate, "vss", "vss",
                2, note)
    return sheet


CELLS = {
    "outgate": outgate,
    "outbuf":  outbuf,
}
