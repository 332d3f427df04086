# =============================================================================
# ring.py  ring oscillator delay stage and V-to-I cells
# =============================================================================

from .sheet import Sheet, source_name

SOURCE = source_name(__file__)
TITLE_Y = -400

# Fin counts and values, one table per cell
STAGE = dict(ninv=16, pinv=20, nst=16, pst=20, nlat=8, plat=10, cf="12f")
BANK = [("5.2f", 5, "0.15"), ("6.1f", 6, "0.17"), ("14.1f", 14, "0.40"), ("32f", 32, "0.91")]
V2I = dict(nin=32, rdeg="4k", ntail=16, nref=8, pbias=2, pload=4, pout=7, pfloor=11, nmaster=6, ncopy=6, pmaster=8)


def pfet(sheet, name, x, y, fins, length, source, gate, drain, note):
    sheet.fet("pfet", name, x, y, length, fins, {"s": source, "g": gate, "d": drain, "b": "vdd"}, note)


def nfet(sheet, name, x, y, fins, length, drain, gate, source, note):
    sheet.fet("nfet", name, x, y, length, fins, {"d": drain, "g": gate, "s": source, "b": "vss"}, note)


def cap(sheet, name, x, y, value, plus, minus, note):
    sheet.passive("cap", name, x, y, f"{{{value}*cap_scale}}", {"p": plus, "m": minus}, note)


def res(sheet, name, x, y, value, plus, minus, note):
    sheet.passive("res", name, x, y, f"{{{value}*res_scale}}", {"p": plus, "m": minus}, note)


# =============================================================================
# ring_stage
# =============================================================================

def ring_stage():
    size = STAGE
    sheet = Sheet("ring_stage", "pseudo-differential current-starved delay stage", SOURCE, TITLE_Y)
    for index, net in enumerate(["inp", "inn"]):
        sheet.port("ipin", net, 0, -340 + 40 * index)
    for index, net in enumerate(["outp", "outn"]):
        sheet.port("opin", net, 300, -340 + 40 * index)
    for index, net in enumerate(["starve_p", "starve_n", "b0", "b1", "b2", "b3"]):
        sheet.port("ipin", net, 600, -340 + 40 * index)
    for index, net in enumerate(["vdd", "vss"]):
        sheet.port("iopin", net, 900, -340 + 40 * index)

    # starved inverters, four units per side
    for digit, (inp, out, x0) in enumerate([("inp", "outp", 0), ("inn", "outn", 1600)]):
        side = "pn"[digit]
        top, bottom = f"xp{side}", f"xn{side}"
        sheet.text(f"{out} side", x0, -40)
        for unit, tag in enumerate("abcd"):
            x = x0 + 200 * unit
            pfet(sheet, f"Np{1 + 4 * digit}{tag}", x, 0, size["pst"], "40n", "vdd", "starve_p", top,
                 f"{size['pst']} fins: long, lightly starved")
            pfet(sheet, f"Np{2 + 4 * digit}{tag}", x, 200, size["pinv"], "40n", top, inp, out,
                 f"{size['pinv']} fins: rise matches fall")
            nfet(sheet, f"Nn{2 + 4 * digit}{tag}", x, 400, size["ninv"], "40n", out, inp, bottom,
                 f"{size['ninv']} fins: 2x length for 1/f")
            nfet(sheet, f"Nn{1 + 4 * digit}{tag}", x, 600, size["nst"], "40n", bottom, "starve_n", "vss",
                 f"{size['nst']} fins: long, lightly starved")

    # cross-coupled latch
    sheet.text("cross-coupled latch", 0, 760)
    for unit, tag in enumerate("ab"):
        x = 200 * unit
        pfet(sheet, f"Np9{tag}", x, 900, size["plat"], "40n", "vdd", "outp", "outn",
             f"{size['plat']} fins: latch near 1/4 of driver")
        nfet(sheet, f"Nn9{tag}", x, 1100, size["nlat"], "40n", "outn", "outp", "vss",
             f"{size['nlat']} fins: latch near 1/4 of driver")
        pfet(sheet, f"Np10{tag}", x + 400, 900, size["plat"], "40n", "vdd", "outn", "outp",
             f"{size['plat']} fins: latch near 1/4 of driver")
        nfet(sheet, f"Nn10{tag}", x + 400, 1100, size["nlat"], "40n", "outp", "outn", "vss",
             f"{size['nlat']} fins: latch near 1/4 of driver")

    # fixed load and band bank
    sheet.text("fixed load and band bank", 1600, 760)
    for column, (out, side) in enumerate([("outp", "P"), ("outn", "N")]):
        x = 1600 + 1000 * column
        cap(sheet, f"CF{side}", x, 900, size["cf"], out, "vss", "linear part of the node load")
        for bit, (value, fins, step) in enumerate(BANK):
            switched = f"c{bit}{side.lower()}"
            x_bit = x + 200 * (bit + 1)
            cap(sheet, f"CB{bit}{side}", x_bit, 900, value, out, switched, f"{step} C0, redundant steps")
            nfet(sheet, f"Nn{11 + bit + 4 * column}", x_bit - 20, 1130, fins, "20n", switched, f"b{bit}", "vss",
                 f"{fins} fins: Ron*C near 5 ps")
    return sheet


# =============================================================================
# v2i
# =============================================================================

def v2i():
    size = V2I
    sheet = Sheet("v2i", "degenerated V-to-I with starve bias masters", SOURCE, TITLE_Y)
    for index, net in enumerate(["vp", "vn", "run"]):
        sheet.port("ipin", net, 0, -340 + 40 * index)
    sheet.port("iopin", "ibias", 300, -340)
    for index, net in enumerate(["starve_p", "starve_n"]):
        sheet.port("opin", net, 300, -300 + 40 * index)
    for index, net in enumerate(["vdd", "vss"]):
        sheet.port("iopin", net, 600, -340 + 40 * index)

    # bias input and tail reference
    sheet.text("bias input and tail reference", 0, -100)
    for unit, tag in enumerate("ab"):
        pfet(sheet, f"Np1{tag}", 200 * unit, 0, size["pbias"], "40n", "vdd", "ibias", "ibias",
             f"{size['pbias']} fins: diode for the 10 uA sink")
    pfet(sheet, "Np2", 400, 0, 2 * size["pbias"], "40n", "vdd", "ibias", "nbias",
         f"{2 * size['pbias']} fins: 10 uA copy")
    nfet(sheet, "Nn1", 400, 200, size["nref"], "40n", "nbias", "nbias", "vss",
         f"{size['nref']} fins: half of one tail sink")

    # degenerated input pair
    sheet.text("input pair, degenerated", 800, -100)
    for unit, tag in enumerate("ab"):
        pfet(sheet, f"Np3{tag}", 800 + 200 * unit, 0, size["pload"], "40n", "vdd", "dp", "dp",
             f"{size['pload']} fins: diode load")
        pfet(sheet, f"Np4{tag}", 1200 + 200 * unit, 0, size["pload"], "40n", "vdd", "dn", "dn",
             f"{size['pload']} fins: matching dummy load")
        nfet(sheet, f"Nn2{tag}", 800 + 200 * unit, 200, size["nin"], "20n", "dp", "vp", "sp",
             f"{size['nin']} fins: weak inversion for headroom")
        nfet(sheet, f"Nn3{tag}", 1200 + 200 * unit, 200, size["nin"], "20n", "dn", "vn", "sn",
             f"{size['nin']} fins: weak inversion for headroom")
    res(sheet, "RDP", 900, 400, size["rdeg"], "sp", "smid", "sets the gain, no DC drop")
    res(sheet, "RDN", 1300, 400, size["rdeg"], "sn", "smid", "sets the gain, no DC drop")
    nfet(sheet, "Nn4", 800, 600, size["ntail"], "40n", "sp", "nbias", "vss",
         f"{size['ntail']} fins: low saturation voltage")
    nfet(sheet, "Nn5", 1200, 600, size["ntail"], "40n", "sn", "nbias", "vss",
         f"{size['ntail']} fins: low saturation voltage")

    # floor, gain copy and masters
    sheet.text("floor, gain copy and starve masters", 1800, -100)
    for unit, tag in enumerate("ab"):
        pfet(sheet, f"Np5{tag}", 1800 + 200 * unit, 0, size["pfloor"], "40n", "vdd", "ibias", "starve_n",
             f"{size['pfloor']} fins: half of the 55 uA floor")
        pfet(sheet, f"Np6{tag}", 2200 + 200 * unit, 0, size["pout"], "40n", "vdd", "dp", "starve_n",
             f"{size['pout']} fins: 1.75x copy of the pair")
    nfet(sheet, "Nn6", 1800, 400, size["nmaster"], "40n", "starve_n", "starve_n", "vss",
         f"{size['nmaster']} fins: sets starve_n near 0.48 V")
    nfet(sheet, "Nn7", 2200, 400, size["ncopy"], "40n", "starve_p", "starve_n", "vss",
         f"{size['ncopy']} fins: copy into PMOS master")
    pfet(sheet, "Np7", 2600, 0, size["pmaster"], "40n", "vdd", "starve_p", "starve_p",
         f"{size['pmaster']} fins: ring P/N starve ratio")

    # standby
    sheet.text("standby", 0, 500)
    pfet(sheet, "Np8",  0,   600, 1, "20n", "vdd",      "run",  "runb",     "1 fin: run inverter")
    nfet(sheet, "Nn8",  0,   800, 1, "20n", "runb",     "run",  "vss",      "1 fin: run inverter")
    pfet(sheet, "Np9",  200, 600, 2, "20n", "vdd",      "run",  "ibias",    "2 fins: bias mirrors off")
    pfet(sheet, "Np10", 400, 600, 4, "20n", "vdd",      "run",  "starve_p", "4 fins: PMOS starve off")
    nfet(sheet, "Nn9",  200, 800, 2, "20n", "nbias",    "runb", "vss",      "2 fins: tail off")
    nfet(sheet, "Nn10", 400, 800, 4, "20n", "starve_n", "runb", "vss",      "4 fins: NMOS starve off")
    return sheet


CELLS = {
    "ring_stage": ring_stage,
    "v2i":        v2i,
}
