# Conveyor layout

from draw import Capacitor, Resistor, build, nmos, pmos, start

start("ccii")


def rppd(length, segments, nets):
    return Resistor("rppd", 1.0, length, segments, nets)


# stack the rows from the bottom, each with its ties and n-well net
nunit = dict(w=30, l=5, ng=2)
punit = dict(w=20, l=4, ng=2)
pair = dict(w=30, l=1, ng=2)
rows = [
    ([rppd(52, 2, "VSS VSS"), rppd(52, 9, "SN1 VSS"),
      rppd(52, 3, "SSX VSS"), rppd(52, 3, "SZS VSS"), rppd(52, 3, "SND VSS"), rppd(52, 3, "SZS VSS"),
      rppd(52, 3, "SND VSS"), rppd(52, 3, "SSX VSS"), rppd(52, 3, "SZS VSS"), rppd(52, 3, "SND VSS"),
      rppd(52, 3, "SZS VSS"), rppd(52, 3, "SND VSS"), rppd(52, 3, "SZS VSS"), rppd(52, 3, "SSX VSS"),
      rppd(52, 15, "SSUB VSS"), rppd(52, 9, "SN2 VSS"),
      Resistor("rppd", 0.5, 55, 14, "SCP VSS"), Resistor("rppd", 0.5, 55, 7, "CN1 CN2"),
      Resistor("rppd", 0.5, 55, 7, "VSS CN2"), rppd(52, 2, "VSS VSS")], None, None),
    ([nmos(**nunit, nets="VSS VSS VSS"),
      nmos(**nunit, nets="X NG SSX"), nmos(**nunit, nets="NZ NG SZS"), nmos(**nunit, nets="NDC NG SND"),
      nmos(**nunit, nets="NZ NG SZS"), nmos(**nunit, nets="NDC NG SND"), nmos(**nunit, nets="X NG SSX"),
      nmos(**nunit, nets="NZ NG SZS"), nmos(**nunit, nets="NDC NG SND"), nmos(**nunit, nets="NZ NG SZS"),
      nmos(**nunit, nets="NDC NG SND"), nmos(**nunit, nets="NZ NG SZS"), nmos(**nunit, nets="X NG SSX"),
      nmos(6, 5, 1, "F NG SSUB"), nmos(**nunit, nets="VSS VSS VSS")], "below", None),
    ([nmos(2, 2, 1, "A1 A1 SN1"), nmos(2, 2, 1, "DRIVE A1 SN2"), nmos(80, 4, 8, "NG VCN NDC"),
      nmos(100, 4, 10, "Z VCN NZ"), nmos(4, 4, 1, "VCP VCN SCP"), nmos(4, 4, 1, "VCN VCN CN1"),
      nmos(70, 0.5, 7, "F DRIVE X"), nmos(10, 0.5, 1, "R R X"), nmos(10, 0.5, 1, "RD R RC")], "below", None),
    ([nmos(2, 1, 1, "G G VSS"), nmos(100, 1, 50, "X G VSS"), nmos(102, 1, 51, "RC G VSS")], "below", None),
    ([pmos(**pair, nets="VIN VIN VIN"), pmos(**pair, nets="A1 Y TAIL"), pmos(**pair, nets="DRIVE XS TAIL"),
      pmos(**pair, nets="VIN VIN VIN"), pmos(20, 1, 2, "RD RD VIN"), pmos(20, 1, 2, "F RD VIN"),
      pmos(40, 1, 4, "Z VCP F")], "below", "VIN"),
    ([pmos(**pair, nets="VIN VIN VIN"), pmos(**pair, nets="DRIVE XS TAIL"), pmos(**pair, nets="A1 Y TAIL"),
      pmos(**pair, nets="VIN VIN VIN"), pmos(6, 2, 1, "CP1 CP1 VIN"), pmos(6, 2, 1, "VCP VCP CP1"),
      pmos(32, 1, 4, "NG VCP PNC"), pmos(2, 0.5, 1, "Z CLG VIN")], "above", "VIN"),
    ([pmos(**punit, nets="VIN VIN VIN"), pmos(4, 4, 1, "M IBCC SPM"),
      pmos(**punit, nets="F IBCC SPF"), pmos(**punit, nets="F IBCC SPF"), pmos(**punit, nets="F IBCC SPF"),
      pmos(**punit, nets="F IBCC SPF"), pmos(**punit, nets="PNC IBCC SPN"), pmos(**punit, nets="PNC IBCC SPN"),
      pmos(**punit, nets="IBCC IBCC SBD"), pmos(**punit, nets="TAIL IBCC STAIL"),
      pmos(**punit, nets="PNC IBCC SPN"), pmos(**punit, nets="PNC IBCC SPN"),
      pmos(**punit, nets="F IBCC SPF"), pmos(**punit, nets="F IBCC SPF"),
      pmos(**punit, nets="F IBCC SPF"), pmos(**punit, nets="F IBCC SPF"), pmos(4, 4, 1, "VCN IBCC SCN"),
      pmos(**punit, nets="VIN VIN VIN")], "above", "VIN"),
    ([rppd(65, 2, "VIN VIN"), rppd(65, 15, "VIN SPM"),
      rppd(65, 3, "VIN SPF"), rppd(65, 3, "VIN SPF"), rppd(65, 3, "VIN SPF"), rppd(65, 3, "VIN SPF"),
      rppd(65, 3, "VIN SPN"), rppd(65, 3, "VIN SPN"), rppd(65, 3, "VIN SBD"), rppd(65, 3, "VIN STAIL"),
      rppd(65, 3, "VIN SPN"), rppd(65, 3, "VIN SPN"),
      rppd(65, 3, "VIN SPF"), rppd(65, 3, "VIN SPF"), rppd(65, 3, "VIN SPF"), rppd(65, 3, "VIN SPF"),
      rppd(65, 15, "VIN SCN"), rppd(65, 2, "VIN VIN"), Resistor("rhigh", 0.5, 62, 10, "BGOOD CLG")], None, None),
    ([pmos(18, 1, 18, "R R M"), pmos(1, 1, 1, "G DRIVE M")], "above", "M"),
    ([Capacitor(40, "IBCC VIN"), Capacitor(19, "DRIVE VSS"), Capacitor(18, "VCP VIN"),
      Capacitor(18, "VCN VSS"), Capacitor(23, "Z CLG")], None, None),
]
ports = ["Y", "X", "XS", "Z", "VIN", "VSS", "IBCC", "BGOOD"]

# Nets that ride on VIN are kept apart from those held to VSS, with the two supplies between
# them in every channel and among the spines, because a volt of VIN coupled into the VSS
# side reaches Z.
riding = {"VIN", "IBCC", "VCP", "CP1", "Z", "CLG", "BGOOD", "F", "RD", "M", "TAIL", "PNC",
          "SPF", "SPN", "SBD", "STAIL", "SPM", "SCN"}

build("ccii", rows, ports, riding)
