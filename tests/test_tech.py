import pytest

from pare.kits import KitError, kit, kit_file
from pare.tech import TechError, kit_technology, read_tech_lef

LEF = """\
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;
UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS
PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS
LAYER m1
  TYPE ROUTING ;
  PROPERTY LEF58_TYPE "TYPE ROUTING ; WIDTH 9 ;" ;
  WIDTH 0.2 ;   # minimum
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  RESISTANCE RPERSQ 0.1 ;
  CAPACITANCE CPERSQDIST 2E-5 ;
  EDGECAPACITANCE 4E-5 ;
END m1
LAYER v1
  TYPE CUT ;
  # RESISTANCE 99 ;
  RESISTANCE 5 ;
END v1
LAYER m2
  TYPE ROUTING ;
  WIDTH 0.4 ;
  RESISTANCE RPERSQ 0.05 ;
  CAPACITANCE CPERSQDIST 1E-5 ;
  EDGECAPACITANCE 3E-5 ;
END m2
Via v1_default DEFAULT
  LAYER m1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END v1_default
END LIBRARY
"""


def write(tmp_path, text):
    path = tmp_path / "tech.lef"
    path.write_text(text)
    return path


# HAND CALCULATIONS

def test_sky130_met2_by_hand():
    met2 = kit_technology("sky130A").layer("met2")
    # RPERSQ 0.125, WIDTH 0.14, CPERSQDIST 16.9423E-6 and EDGECAPACITANCE 37.759E-6, in pF
    assert met2.resistance_per_um() == pytest.approx(0.125 / 0.14, rel=1e-12)
    assert met2.capacitance_per_um() == pytest.approx((16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1e-12, rel=1e-12)
    assert met2.capacitance_per_um() == pytest.approx(77.889922e-18, rel=1e-9)
    assert met2.resistance_per_um(0.28) == pytest.approx(0.125 / 0.28, rel=1e-12)


def test_ihp_metal2_by_hand():
    metal2 = kit_technology("ihp-sg13g2").layer("Metal2")
    # RPERSQ 0.103, WIDTH 0.20, CPERSQDIST 1.81E-05 and EDGECAPACITANCE 4.47E-05, in pF
    assert metal2.resistance_per_um() == pytest.approx(0.515, rel=1e-12)
    assert metal2.capacitance_per_um() == pytest.approx(93.02e-18, rel=1e-9)
    assert metal2.capacitance_per_um(1.0) == pytest.approx((1.81e-5 + 2 * 4.47e-5) * 1e-12, rel=1e-12)


def test_manufacturing_grid_of_both_kits():
    assert kit_technology("sky130A").manufacturing_grid() == 0.005
    assert kit_technology("ihp-sg13g2").manufacturing_grid() == 0.005


def test_manufacturing_grid_missing_or_given_twice(tmp_path):
    path = write(tmp_path, LEF.replace("MANUFACTURINGGRID 0.005 ;\n", ""))
    with pytest.raises(TechError, match=f"{path}: no MANUFACTURINGGRID"):
        read_tech_lef(path).manufacturing_grid()
    path = write(tmp_path, LEF.replace("MANUFACTURINGGRID 0.005 ;\n", "MANUFACTURINGGRID 0.005 ;\n" * 2))
    with pytest.raises(TechError, match=r":3: MANUFACTURINGGRID takes one value, given once"):
        read_tech_lef(path)
    path = write(tmp_path, LEF.replace("MANUFACTURINGGRID 0.005", "MANUFACTURINGGRID 0"))
    with pytest.raises(TechError, match=r":2: MANUFACTURINGGRID 0 is not positive"):
        read_tech_lef(path)


def test_kit_vias_join_adjacent_routing_layers():
    sky130 = kit_technology("sky130A")
    assert sky130.via("met1", "met2").resistance == 4.5
    assert sky130.via("met3", "met4").resistance == 3.41
    ihp = kit_technology("ihp-sg13g2")
    assert ihp.via("Metal4", "Metal5").resistance == 20.0
    assert set(kit("ihp-sg13g2").layers) <= set(ihp.layers)


def test_small_lef(tmp_path):
    technology = read_tech_lef(write(tmp_path, LEF))
    m1 = technology.layer("m1")
    assert (m1.width, m1.sheet_resistance) == (0.2, 0.1)
    assert m1.capacitance_per_um() == pytest.approx((2e-5 * 0.2 + 8e-5) * 1e-12, rel=1e-12)
    assert technology.via("m1", "m2").resistance == 5.0
    assert list(technology.layers) == ["m1", "m2"]


# ERRORS

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_technology("nokit")


def test_missing_kit_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130A.*does not exist"):
        kit_file("sky130A", kit("sky130A").tech_lef)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_technology("sky130A")


def test_width_below_minimum():
    with pytest.raises(TechError, match="met2.*below the minimum"):
        kit_technology("sky130A").layer("met2").resistance_per_um(0.13)


def test_missing_layer_and_via_name_the_file(tmp_path):
    path = write(tmp_path, LEF)
    technology = read_tech_lef(path)
    with pytest.raises(TechError, match=f"{path}: no routing layer m3"):
        technology.layer("m3")
    with pytest.raises(TechError, match=f"{path}: no via between m2 and m1"):
        technology.via("m2", "m1")


@pytest.mark.parametrize("old, new, match", [
    ("  EDGECAPACITANCE 4E-5 ;\n", "", r":10: routing layer m1 has no EDGECAPACITANCE"),
    ("  RESISTANCE RPERSQ 0.05 ;\n", "", r":27: routing layer m2 has no RESISTANCE RPERSQ"),
    ("  RESISTANCE RPERSQ 0.1 ;", "  RESISTANCE RPERSQ 0.1x ;", r":18: RPERSQ .0.1x. is not a number"),
    ("  RESISTANCE RPERSQ 0.1 ;", "  RESISTANCE RPERSQ 0.1", r":18: RESISTANCE RPERSQ 0.1 CAPACITANCE CPERSQDIST 2E-5 is not"),
    ("END m1\n", "END m9\n", r"END m9 closes LAYER m1"),
    ("  CAPACITANCE PICOFARADS 1 ;", "  CAPACITANCE PICOFARADS 1000 ;", "PICOFARADS 1"),
    ('"TYPE ROUTING ; WIDTH 9 ;" ;', '"TYPE ROUTING ; WIDTH 9 ; ;', "quoted string is not closed"),
])
def test_garbled_lef_names_file_and_line(tmp_path, old, new, match):
    assert old in LEF
    path = write(tmp_path, LEF.replace(old, new))
    with pytest.raises(TechError, match=match) as caught:
        read_tech_lef(path)
    assert str(path) in str(caught.value)


def test_lef_without_routing_figures(tmp_path):
    path = write(tmp_path, "VERSION 5.7 ;\nLAYER m1\n  TYPE CUT ;\nEND m1\nEND LIBRARY\n")
    with pytest.raises(TechError, match=f"{path}: no routing layer with RESISTANCE RPERSQ"):
        read_tech_lef(path)
