import sys
from schgen import Sheet

s = Sheet()
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "TRIM4"), ("ipin", "TRIM3"), ("ipin", "TRIM2"),
                  ("ipin", "TRIM1"), ("ipin", "TRIM0"), ("iopin", "IREF"), ("opin", "VB1"), ("opin", "VB2"),
                  ("opin", "VB3"), ("opin", "VB4"), ("opin", "IREP")]:
    s.port(kind, net)

P = dict(VDD="VDD", VSS="VSS")
def n(d, g, src, b="VSS"):
    return {"D": d, "G": g, "S": src, "B": b}
def p(d, g, src="VDD", b="VDD"):
    return {"D": d, "G": g, "S": src, "B": b}

REFP = "w=0.5u l=2u ng=1 m=9"
UNIT = "w=1u l=6u ng=1"

# reference
s.text("VGS/R reference", -40, -120)
s.place("pmos", "MPA", REFP, p("X", "G"), "reference PMOS set, 9 units of 0.5/2, 8.7 uA")
s.place("pmos", "MPB", REFP, p("V", "G"))
s.place("pmos", "MPC", REFP, p("G", "G"))
s.place("pmos", "MPD", REFP, p("VN", "G"))
s.place("nmos", "MN1", "w=4u l=2u ng=1 m=1", n("X", "V", "VSS"), "weak inversion, TC set against the resistor mix")
s.place("nmos", "MN2", "w=2u l=2u ng=1 m=1", n("G", "X", "VSS"), "loop inverter")
s.place("rhigh", "RH", "w=1u l=7u m=1", {"P": "V", "M": "RM"}, "rhigh 7/1 plus rppd 124/1, mix set for a flat master over temperature")
s.place("rppd", "RP", "w=1u l=124u m=1", {"P": "RM", "M": "VSS"})
s.place("cmim", "CX", "w=40u l=40u m=1", {"P": "X", "M": "XZ"}, "2.4 pF dominant pole on X")
s.place("rppd", "RZ", "w=1u l=16u m=1", {"P": "XZ", "M": "VSS"}, "4.2 kohm zero, phase margin 57 deg or more")
s.place("nmos", "MND", UNIT.replace("ng=1", "ng=1 m=8"), n("VN", "VN", "VSS"), "DAC gate line, 8 units, puts code 16 at +8 % at tt to centre the corner spread")
# start-up
s.place("nmos", "MS1", "w=0.5u l=4u ng=1 m=1", n("G", "SU", "VSS"), "start-up pull on G, weak so that its kick cannot throw the loop into a limit cycle")
s.place("pmos", "MS2", "w=0.5u l=20u ng=1 m=1", p("SU", "VSS"), "weak pull-up, under 1 uA")
s.place("nmos", "MS3", "w=10u l=0.13u ng=1 m=1", n("SU", "V", "VSS"), "senses V, holds MS1 off; strong, so that a dip of V cannot restart MS1 into a limit cycle")

# DAC
s.place("nmos", "MUF", UNIT.replace("ng=1", "ng=1 m=36"), n("UF", "VN", "VSS"), "fixed 36 units, 0.70 of base")
s.place("nmos", "MWF", "w=1u l=0.13u ng=1 m=36", n("CS", "VDD", "UF"), "always-on switch, matches the bit switches")
for bit in range(5):
    weight = 2 ** bit
    s.place("nmos", "MU%d" % bit, "w=1u l=6u ng=1 m=%d" % weight, n("U%d" % bit, "VN", "VSS"),
            "bit %d, %d unit%s" % (bit, weight, "" if weight == 1 else "s"))
    s.place("nmos", "MW%d" % bit, "w=1u l=0.13u ng=1 m=%d" % weight, n("CS", "TRIM%d" % bit, "U%d" % bit))

s.place("nmos", "MCAS", "w=10u l=0.5u ng=1 m=1", n("SUM", "VCAS", "CS"), "DAC cascode, holds unit VDS off VDD")
s.place("pmos", "MPE", REFP, p("VCAS", "G"))
s.place("nmos", "MCD", "w=1u l=5u ng=1 m=1", n("VCAS", "VCAS", "VSS"), "cascode gate, 0.72 V at tt, unit VDS 0.30 V")

# common trimmed master
s.place("pmos", "MPM", "w=5u l=0.5u ng=1 m=2", p("SUM", "SUM"), "common trimmed master, 50 uA at nominal base")
s.place("pmos", "MPV1", "w=5u l=0.5u ng=1 m=11", p("VB1", "SUM"), "275 uA, M1 at 5 mA below its master VDS")
s.place("pmos", "MPV2", "w=5u l=0.5u ng=1 m=10", p("VB2", "SUM"), "250 uA, stage A at 6.3 mA")
s.place("pmos", "MPV3", "w=5u l=0.5u ng=1 m=10", p("VB3", "SUM"), "250 uA, stage B at 6.3 mA")
s.place("pmos", "MPV4", "w=5u l=0.5u ng=1 m=19", p("VB4", "SUM"), "475 uA, follower sink at 5.7 mA")

# stage masters, 1/20 of each stage device
s.place("rfnmos", "MV1", "w=9.375u l=0.13u ng=5 m=1", n("VB1", "VB1", "S1"), "1/20 of M1 (20 x 9.375 um, ng=5)")
s.place("rppd", "RV1", "w=1u l=1.13u m=8", {"P": "S1", "M": "VSS"}, "45 ohm, 20 x the 2.2 ohm of L2")
s.place("rfnmos", "MV2", "w=4u l=0.13u ng=2 m=1", n("VB2", "VB2", "VSS"), "1/28 of stage A's M3 (28 x 4 um, ng=2)")
s.place("rfnmos", "MV3", "w=4u l=0.13u ng=2 m=1", n("VB3", "VB3", "VSS"), "1/28 of stage B's M3 (28 x 4 um, ng=2)")
s.place("rfnmos", "MV4", "w=17.5u l=0.13u ng=7 m=1", n("VB4", "VB4", "VSS"), "1/13 of M8 (9 x 25 um, ng=10)")

# replica, separate instances so that each draws its own L
for k in range(35):
    s.place("rfnmos", "MR%d" % k, "w=3.75u l=0.13u ng=2 m=1", n("RD", "VB1", "RS%d" % k),
            "replica, 35 x 3.75 um at M1's finger and density, 17 um2" if k == 0 else None)
    s.place("rppd", "RR%d" % k, "w=1u l=1.13u m=3", {"P": "RS%d" % k, "M": "VSS"},
            "120 ohm, 50 x the 2.2 ohm of L2" if k == 0 else None)
s.place("pmos", "MPR", "w=25u l=1u ng=1 m=35", p("RD", "RD"), "replica mirror 35:1, 3.5 mA")
s.place("pmos", "MPO", "w=25u l=1u ng=1 m=1", p("IREP", "RD"), "IREP, 100 uA at nominal")
s.place("pmos", "MPH", "w=0.5u l=2u ng=1 m=1", p("IREF", "G"), "half LSB of IREP into the reference side")

# wire estimates
for net, value in [("G", "5f"), ("VN", "5f"), ("SUM", "10f"), ("RD", "20f"), ("IREP", "10f")]:
    s.place("capa", "CW" + net, "value=%s m=1" % value, {"P": net, "M": "VSS"}, "wire estimate")
s.write(sys.argv[1], "xschem/gen/gen_bias.py")
