# Bias reference layout

from draw import Capacitor, Resistor, build, nmos, pmos, start

start("bias")


def rppd(nets):
    return Resistor("rppd", 2.0, 33.85, 2, nets)


# stack the rows from the bottom, each with its ties and n-well net, capacitors beside the resistors
unit = dict(w=40, l=2, ng=4)
mirror_unit = dict(w=8, l=8, ng=1)
rows = [
    ([rppd("VSS VSS"), rppd("rr rr1"), rppd("rr2 rr1"), rppd("r2 r2m"), rppd("VSS r2m"), rppd("rr2 rr3"),
      rppd("VSS rr3"), rppd("VSS VSS"),
      Capacitor(18, "VIN vp"), Capacitor(18, "vn VSS"), Capacitor(28, "kick VSS"), Capacitor(6, "sense VSS")],
     None, None),
    ([nmos(**unit, nets="VSS VSS VSS"),
      nmos(**unit, nets="o1 vn VSS"), nmos(**unit, nets="o2 vn VSS"), nmos(**unit, nets="o3 vn VSS"),
      nmos(**unit, nets="o3 vn VSS"), nmos(**unit, nets="o2 vn VSS"), nmos(**unit, nets="o1 vn VSS"),
      nmos(**unit, nets="VSS VSS VSS")], "below", None),
    ([nmos(**unit, nets="VSS VSS VSS"), nmos(**unit, nets="br vn rr"),
      nmos(**unit, nets="b2 vn r2"), nmos(**unit, nets="b2 vn r2"), nmos(**unit, nets="b1 vn VSS"),
      nmos(**unit, nets="b2 vn r2"), nmos(**unit, nets="b2 vn r2"),
      nmos(**unit, nets="br vn rr"), nmos(**unit, nets="VSS VSS VSS")], "below", None),
    ([nmos(40, 2, 4, "IBCC vnc o1"), nmos(40, 2, 4, "IBSF vnc o2"), nmos(40, 2, 4, "IBWC vnc o3"),
      nmos(20, 1, 2, "sense vnc br"), nmos(40, 4, 4, "vp vnc b2"), nmos(20, 2, 2, "vn vnc b1"),
      nmos(1, 6, 1, "vnc vnc VSS"), nmos(1, 1, 1, "vp kick vn"), nmos(1, 1, 1, "vp kick vnc"),
      nmos(1, 1, 1, "sense kx hk"), nmos(1, 1, 1, "hk kick hyst"), nmos(2, 2, 1, "hyst vn VSS"),
      nmos(16, 2, 2, "kick vn VSS"), nmos(1, 1, 1, "BGOOD kx dn"), nmos(1, 1, 1, "dn kick VSS")], "below", None),
    ([pmos(**mirror_unit, nets="VIN VIN VIN"), pmos(4, 8, 1, "vnc vp VIN"), pmos(9.2, 8, 1, "sense vp VIN"),
      pmos(**mirror_unit, nets="vn vp VIN"), pmos(**mirror_unit, nets="vp vp VIN"),
      pmos(**mirror_unit, nets="vp vp VIN"), pmos(**mirror_unit, nets="vn vp VIN"),
      pmos(**mirror_unit, nets="BGOOD vp VIN"), pmos(**mirror_unit, nets="VIN VIN VIN"),
      pmos(1, 1, 1, "kx sense VIN"), pmos(1, 1, 1, "kick vn kx")], "below", "VIN"),
    ([pmos(0.5, 96, 1, "kx vnc VIN")], None, "VIN"),
]
ports = ["VIN", "VSS", "IBCC", "IBSF", "IBWC", "BGOOD"]

# Nets that ride on VIN are kept apart from those held to VSS, with the two supplies between
# them in every channel and among the spines, because a volt of VIN coupled into the gate
# lines reaches every output current.
riding = {"VIN", "vp", "sense", "BGOOD", "IBCC", "IBSF", "IBWC"}

build("bias", rows, ports, riding)
