# =============================================================================
# pump.py  charge pump, pump support and bias cells
# =============================================================================

from .sheet import Sheet, source_name

SOURCE = source_name(__file__)
I, O, B = "ipin", "opin", "iopin"


# =============================================================================
# Device rows and grid layout
# =============================================================================

def n(name, length, fins, drain, gate, source, note, bulk="vss"):
    return ("nfet", name, (length, fins), {"d": drain, "g": gate, "s": source, "b": bulk}, note)


def p(name, length, fins, drain, gate, source, note, bulk="vdd"):
    return ("pfet", name, (length, fins), {"d": drain, "g": gate, "s": source, "b": bulk}, note)


def r(name, value, plus, minus, note):
    return ("res", name, value, {"p": plus, "m": minus}, note)


def c(name, value, plus, minus, note):
    return ("cap", name, value, {"p": plus, "m": minus}, note)


def layout(cell, about, ports, devices, columns=6, notes=()):
    sheet = Sheet(cell, about, SOURCE, -(200 + 40 * len(ports)), note_style=(-60, 50, 0.15))
    for words, x, y in notes:
        sheet.text(words, x, y, 0.2)

    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, 0 if kind == I else 900, -160 - 40 * (len(ports) - 1 - index))

    for index, (kind, name, value, nets, note) in enumerate(devices):
        x = 100 + 250 * (index % columns)
        y = 100 + 250 * (index // columns)
        if kind in ("nfet", "pfet"):
            sheet.fet(kind, name, x, y, *value, nets, note)
        else:
            sheet.passive(kind, name, x, y, value, nets, note)
    return sheet


# =============================================================================
# Cells
# =============================================================================

def cp_slice():
    ports = [(I, net) for net in "sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 en".split()]
    ports += [(B, "outp"), (B, "outn"), (B, "dump_p"), (B, "dump_n"), (I, "biasp"), (I, "gate_p"), (I, "gate_n"),
              (B, "copy_p"), (B, "copy_n"), (I, "vgl"), (I, "vgh"), (B, "vdd"), (B, "vss")]
    source = "8 fins 40n: 12.5 uA, low Vdsat"
    nswitch = "4 fins: saturated at 12.5 uA"
    pswitch = "8 fins: low Vsg leaves NPA headroom"
    dummy = "same fins as switch: cancels its Cgd"
    devices = [
        # plus half
        p("NPA",   "40n", 8, "ap",     "gp",   "vdd", source),
        p("NPO",   "20n", 8, "outp",   "sw0",  "ap",  pswitch),
        p("NPD",   "20n", 8, "dump_p", "sw1",  "ap",  pswitch),
        p("NPX",   "20n", 8, "outp",   "sw1",  "fpp", dummy),
        n("NNB",   "40n", 8, "bp",     "gnp",  "vss", source),
        n("NNO",   "20n", 4, "outp",   "sw7",  "bp",  nswitch),
        n("NND",   "20n", 4, "dump_p", "sw6",  "bp",  nswitch),
        n("NNX",   "20n", 4, "outp",   "sw6",  "fnp", dummy),

        # minus half
        p("NPA2",  "40n", 8, "an",     "gp",   "vdd", source),
        p("NPO2",  "20n", 8, "outn",   "sw2",  "an",  pswitch),
        p("NPD2",  "20n", 8, "dump_n", "sw3",  "an",  pswitch),
        p("NPX2",  "20n", 8, "outn",   "sw3",  "fpn", dummy),
        n("NNB2",  "40n", 8, "bn",     "gnn",  "vss", source),
        n("NNO2",  "20n", 4, "outn",   "sw5",  "bn",  nswitch),
        n("NND2",  "20n", 4, "dump_n", "sw4",  "bn",  nswitch),
        n("NNX2",  "20n", 4, "outn",   "sw4",  "fnn", dummy),

        # replica copies
        p("NRPA",  "40n", 8, "rap",    "gp",   "vdd", "copy of NPA"),
        p("NRPS",  "20n", 8, "copy_p", "vgl",  "rap", "copy of NPO, held on"),
        n("NRNS",  "20n", 4, "copy_p", "vgh",  "rbp", "copy of NNO, held on"),
        n("NRNB",  "40n", 8, "rbp",    "gnp",  "vss", "copy of NNB"),
        p("NRPA2", "40n", 8, "ran",    "gp",   "vdd", "copy of NPA2"),
        p("NRPS2", "20n", 8, "copy_n", "vgl",  "ran", "copy of NPO2, held on"),
        n("NRNS2", "20n", 4, "copy_n", "vgh",  "rbn", "copy of NNO2, held on"),
        n("NRNB2", "40n", 8, "rbn",    "gnn",  "vss", "copy of NNB2"),

        # enable
        n("NEI1",  "20n", 1, "enb",    "en",   "vss",   "static inverter"),
        p("NEI2",  "20n", 1, "enb",    "en",   "vdd",   "static inverter"),
        p("NEP1",  "20n", 1, "gp",     "enb",  "biasp", "PMOS pass: passes vdd in hold"),
        p("NEP2",  "20n", 1, "gp",     "en",   "vdd",   "turns NPA off"),
        n("NEN1",  "20n", 1, "gate_p", "en",   "gnp",   "pass, carries no DC"),
        n("NEN2",  "20n", 1, "gnp",    "enb",  "vss",   "turns NNB off"),
        n("NEN3",  "20n", 1, "gate_n", "en",   "gnn",   "pass, carries no DC"),
        n("NEN4",  "20n", 1, "gnn",    "enb",  "vss",   "turns NNB2 off"),
    ]
    return layout("cp_slice", "one 12.5 uA differential pump slice", ports, devices, columns=4,
                  notes=[("dummy sources float, so they carry no DC", 1100, -300)])


def cp_driver():
    ports = [(I, "up"), (I, "upb"), (I, "dn"), (I, "dnb"), (I, "vgh"), (I, "vgl"),
             (O, "sw0"), (O, "sw1"), (O, "sw2"), (O, "sw3"), (B, "vdd"), (B, "vss")]
    devices = []
    for index, net in enumerate(["up", "upb", "dn", "dnb"]):
        devices.append(p(f"NP{index}", "20n", 2, f"sw{index}", net, "vgh", "2 fins: 8 slices, about 10 ps edge"))
        devices.append(n(f"NN{index}", "20n", 2, f"sw{index}", net, "vgl", "2 fins: matches pull-up edge"))
    return layout("cp_driver", "steering gate drivers between two levels", ports, devices, columns=2)


def cp_buffer():
    ports = [(I, "in"), (O, "out"), (I, "bias"), (B, "vdd"), (B, "vss")]
    devices = [
        n("N1",  "20n", 4,  "x",    "out",  "tail", "4 fins: subthreshold, input to 0.25 V"),
        n("N2",  "20n", 4,  "y",    "in",   "tail", "4 fins: subthreshold, input to 0.25 V"),
        p("NP1", "20n", 1,  "x",    "x",    "vdd",  "1 fin: same density as NPO"),
        p("NP2", "20n", 1,  "y",    "x",    "vdd",  "1 fin: same density as NPO"),
        n("NT",  "20n", 2,  "tail", "bias", "vss",  "2 fins: 5 uA tail"),
        p("NPO", "20n", 44, "out",  "y",    "vdd",  "44 fins: 110 uA idle, 210 uA peak"),
        n("NNO", "20n", 44, "out",  "bias", "vss",  "44 fins: 110 uA, above Icp"),
        c("CC",  "{0.3p*cap_scale}", "y", "out", "Miller, about 16 MHz"),
    ]
    return layout("cp_buffer", "unity-gain buffer for the dump nodes", ports, devices, columns=4,
                  notes=[("NP1, NP2 and NPO run at one current density, so the output carries no systematic offset",
                          0, -120)])


def cp_replica():
    ports = [(I, "replica"), (I, "sense"), (O, "gate"), (I, "bias"), (B, "vdd"), (B, "vss")]
    devices = [
        n("N1",  "20n", 4, "x",    "replica", "tail", "4 fins: subthreshold, input to 0.25 V"),
        n("N2",  "20n", 4, "gate", "sense",   "tail", "4 fins: subthreshold, input to 0.25 V"),
        p("NP1", "20n", 2, "x",    "x",       "vdd",  "mirror load"),
        p("NP2", "20n", 2, "gate", "x",       "vdd",  "mirror load"),
        n("NT",  "20n", 1, "tail", "bias",    "vss",  "1 fin: 2.5 uA tail"),
        c("CG",  "{1p*cap_scale}", "gate", "vss", "dominant pole of replica loop"),
    ]
    return layout("cp_replica", "replica servo for the NMOS source gates", ports, devices, columns=3)


def cp_cmfb():
    ports = [(I, "sense_p"), (I, "sense_n"), (I, "vcm"), (O, "outp"), (O, "outn"), (I, "bias"),
             (B, "vdd"), (B, "vss")]
    devices = [
        r("RSP", "{200k*res_scale}", "sense_p", "cm", "light load on dump_p"),
        r("RSN", "{200k*res_scale}", "sense_n", "cm", "light load on dump_n"),
        n("N1",  "20n", 4, "x",    "cm",   "tail", "4 fins: subthreshold, input to 0.25 V"),
        n("N2",  "20n", 4, "vgc",  "vcm",  "tail", "4 fins: subthreshold, input to 0.25 V"),
        p("NP1", "20n", 2, "x",    "x",    "vdd",  "2 fins: density of NPP"),
        p("NP2", "20n", 2, "vgc",  "x",    "vdd",  "2 fins: density of NPP"),
        n("NT",  "20n", 1, "tail", "bias", "vss",  "1 fin: 2.5 uA tail"),
        n("NF",  "20n", 1, "pb",   "bias", "vss",  "1 fin: 2.5 uA feed"),
        p("NPB", "20n", 5, "pb",   "pb",   "vdd",  "5 fins: 2.5 uA diode"),
        p("NPF", "20n", 5, "nb",   "pb",   "vdd",  "5 fins: 2.5 uA to NNB"),
        n("NNB", "20n", 5, "nb",   "nb",   "vss",  "5 fins: 1:5 to the sinks"),
        p("NPP", "20n", 1, "outp", "vgc",  "vdd",  "1 fin: 0.5 uA, set by loop"),
        p("NPN", "20n", 1, "outn", "vgc",  "vdd",  "1 fin: 0.5 uA, set by loop"),
        n("NNP", "20n", 1, "outp", "nb",   "vss",  "1 fin: 0.5 uA sink"),
        n("NNN", "20n", 1, "outn", "nb",   "vss",  "1 fin: 0.5 uA sink"),
    ]
    return layout("cp_cmfb", "common-mode feedback for the pump outputs", ports, devices, columns=4,
                  notes=[("the loop drives the PMOS sources, whose gates sit near the NP1 diode level", 0, -120)])


def bias():
    ports = [(I, "en"), (O, "ibias_cp"), (O, "ibias_amp"), (O, "ibias_v2i"), (O, "vcm"), (B, "vdd"), (B, "vss")]
    devices = [
        n("NI1", "20n", 1, "enb",  "en",  "vss", "static inverter"),
        p("NI2", "20n", 1, "enb",  "en",  "vdd", "static inverter"),
        p("NH",  "20n", 6, "vsw",  "enb", "vdd", "6 fins: under 5 mV drop"),
        r("RA",  "{100k*res_scale}", "vsw", "vcm", "vcm at half supply"),
        r("RB",  "{100k*res_scale}", "vcm", "vss", "vcm at half supply"),
        c("CV",  "{1p*cap_scale}",   "vcm", "vss", "filters vcm"),
        r("RT",  "{200k*res_scale}", "vsw", "nt",  "about 2.4 uA, no start-up"),
        n("NTD", "20n", 1, "nt",   "nt",  "vss", "tail reference"),
        n("N1",  "20n", 4, "x",    "ref", "tail", "4 fins: subthreshold at 0.35 V"),
        n("N2",  "20n", 4, "pg",   "vcm", "tail", "4 fins: subthreshold at 0.35 V"),
        p("NP1", "20n", 2, "x",    "x",   "vdd", "mirror load"),
        p("NP2", "20n", 2, "pg",   "x",   "vdd", "mirror load"),
        n("NT",  "20n", 1, "tail", "nt",  "vss", "1 fin: copies NTD"),
        p("NPR", "40n", 5, "ref",  "pg",  "vdd", "5 fins 40n: 12.5 uA reference"),
        r("RR",  "{27k*res_scale}",  "ref", "vss", "sets Icp as vcm over R"),
        c("CP",  "{0.5p*cap_scale}", "vdd", "pg",  "dominant pole of reference loop"),
        p("NPU", "20n", 1, "pg",        "en",  "vdd", "turns mirrors off"),
        p("NPC", "40n", 5, "nd",        "pg",  "vdd", "5 fins: 12.5 uA to NND"),
        p("NPA", "40n", 4, "ibias_amp", "pg",  "vdd", "4 fins: 10 uA sourced"),
        n("NND", "40n", 5, "nd",        "nd",  "vss", "5 fins 40n: 12.5 uA diode"),
        n("NNC", "40n", 5, "ibias_cp",  "nd",  "vss", "5 fins: 12.5 uA sunk"),
        n("NNV", "40n", 4, "ibias_v2i", "nd",  "vss", "4 fins: 10 uA sunk"),
        n("NNO", "20n", 1, "nd",        "enb", "vss", "turns sinks off"),
    ]
    return layout("bias", "pump, amplifier and V-to-I references", ports, devices, columns=4)


CELLS = {
    "cp_slice":   cp_slice,
    "cp_driver":  cp_driver,
    "cp_buffer":  cp_buffer,
    "cp_replica": cp_replica,
    "cp_cmfb":    cp_cmfb,
    "bias":       bias,
}
