import sys
from schgen import Sheet

s = Sheet()
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IREP"), ("ipin", "IREF"), ("ipin", "CLK"), ("opin", "CMP")]:
    s.port(kind, net)

def n(d, g, src="VSS", b="VSS"):
    return {"D": d, "G": g, "S": src, "B": b}
def p(d, g, src="VDD", b="VDD"):
    return {"D": d, "G": g, "S": src, "B": b}
def inverter(name, a, y, note=None):
    s.place("nmos", "MN" + name, "w=0.5u l=0.13u ng=1 m=1", n(y, a), note)
    s.place("pmos", "MP" + name, "w=1u l=0.13u ng=1 m=1", p(y, a))

# comparison node
s.place("nmos", "MRA", "w=24u l=4u ng=2 m=1", n("IREF", "IREF"), "IREF diode, 96 um2, its drain is the trip level")
s.place("nmos", "MRB", "w=24u l=4u ng=2 m=1", n("IREP", "IREF"), "IREF copy sunk from the comparison node")
s.place("nmos", "MTN", "w=8u l=0.13u ng=1 m=1", n("IREP", "RST", "IREF"), "reset switch to the trip level, wide enough to pull the node back from a rail within the pulse at ss_cold")
s.place("pmos", "MTP", "w=16u l=0.13u ng=1 m=1", p("IREP", "RSTB", "IREF"))

# reset pulse, about 15 ns after the falling edge
inverter("CK1", "CLK", "CLKB", "clock buffer")
inverter("CK2", "CLKB", "CLKI")
s.place("rhigh", "RD", "w=0.5u l=54u m=1", {"P": "CLKI", "M": "RC"}, "147 kohm, delay for the reset pulse")
s.place("cmim", "CD", "w=13u l=13u m=1", {"P": "RC", "M": "VSS"}, "250 fF, a reset pulse of about 20 to 30 ns")
inverter("DL", "RC", "DB")
s.place("pmos", "MPR1", "w=2u l=0.13u ng=1 m=1", p("NR", "CLKI"), "NOR: reset while CLK is low and the delay still high")
s.place("pmos", "MPR2", "w=2u l=0.13u ng=1 m=1", p("RST", "DB", "NR"))
s.place("nmos", "MNR1", "w=0.5u l=0.13u ng=1 m=1", n("RST", "CLKI"))
s.place("nmos", "MNR2", "w=0.5u l=0.13u ng=1 m=1", n("RST", "DB"))
inverter("RS", "RST", "RSTB")

# StrongARM latch, decides on the rising edge
s.place("nmos", "MT", "w=4u l=0.13u ng=1 m=1", n("TAIL", "CLKI"), "latch tail")
s.place("nmos", "MI1", "w=1u l=0.13u ng=1 m=1", n("DI1", "IREP", "TAIL"), "small input pair, keeps kickback on the comparison node low")
s.place("nmos", "MI2", "w=1u l=0.13u ng=1 m=1", n("DI2", "TRIP", "TAIL"))
s.place("rhigh", "RK", "w=0.5u l=22u m=1", {"P": "IREF", "M": "TRIP"}, "60 kohm and 74 fF give the trip input the same kickback as the comparison node")
s.place("cmim", "CK", "w=7u l=7u m=1", {"P": "TRIP", "M": "VSS"})
s.place("nmos", "MX1", "w=2u l=0.13u ng=1 m=1", n("OUTN", "OUTP", "DI1"), "cross-coupled pair")
s.place("nmos", "MX2", "w=2u l=0.13u ng=1 m=1", n("OUTP", "OUTN", "DI2"))
s.place("pmos", "MY1", "w=2u l=0.13u ng=1 m=1", p("OUTN", "OUTP"))
s.place("pmos", "MY2", "w=2u l=0.13u ng=1 m=1", p("OUTP", "OUTN"))
s.place("pmos", "MPC1", "w=1u l=0.13u ng=1 m=1", p("OUTN", "CLKI"), "precharge while CLK is low")
s.place("pmos", "MPC2", "w=1u l=0.13u ng=1 m=1", p("OUTP", "CLKI"))
s.place("pmos", "MPC3", "w=1u l=0.13u ng=1 m=1", p("DI1", "CLKI"))
s.place("pmos", "MPC4", "w=1u l=0.13u ng=1 m=1", p("DI2", "CLKI"))

# SR latch, OUTN low sets CMP
s.place("pmos", "MQP1", "w=1u l=0.13u ng=1 m=1", p("Q", "OUTN"), "NAND SR latch")
s.place("pmos", "MQP2", "w=1u l=0.13u ng=1 m=1", p("Q", "QB"))
s.place("nmos", "MQN1", "w=1u l=0.13u ng=1 m=1", n("Q", "OUTN", "QS"))
s.place("nmos", "MQN2", "w=1u l=0.13u ng=1 m=1", n("QS", "QB"))
s.place("pmos", "MBP1", "w=1u l=0.13u ng=1 m=1", p("QB", "OUTP"))
s.place("pmos", "MBP2", "w=1u l=0.13u ng=1 m=1", p("QB", "Q"))
s.place("nmos", "MBN1", "w=1u l=0.13u ng=1 m=1", n("QB", "OUTP", "BS"))
s.place("nmos", "MBN2", "w=1u l=0.13u ng=1 m=1", n("BS", "Q"))
inverter("O", "QB", "CMP", "output buffer")

for net, value in [("IREP", "10f"), ("IREF", "10f"), ("CMP", "5f")]:
    s.place("capa", "CW" + net, "value=%s m=1" % value, {"P": net, "M": "VSS"}, "wire estimate")
s.write(sys.argv[1], "xschem/gen/gen_cmp.py")
