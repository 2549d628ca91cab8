import math
from pathlib import Path

import pytest

from towpath.netlist import circuit_from_spice
from towpath.sizing import corners
from towpath.sizing import decoupling as dc
from towpath.sizing.corners import load_corners
from towpath.sizing.survey import spiceinit
from towpath.spice import runner
from towpath.spice.runner import SimulationError, run_ngspice
from towpath.spice.figures import FigureError
from towpath.tech import TechError, load_tech

CASES = Path(__file__).parent / "cases"
CORNERS = {c.name: c for c in load_corners()}

# figures of the tt run of the default sizes
TT = {"damping_ohm": 2.90019, "nmos_gds_ms": 83.1493, "nmos_share": 0.923165, "nmos_rg_ohm": 40.0801,
      "pmos_gds_ms": 17.6432, "pmos_share": 0.90763, "pmos_rg_ohm": 22.1743, "load_damped_ohm": 49.9838,
      "load_shorted_ohm": 49.9838, "load_deleted_ohm": 49.9838, "zmax_damped_ohm": 3.87341,
      "fpeak_damped_ghz": 0.49545, "zmax_shorted_ohm": 28.1703, "fpeak_shorted_ghz": 0.412098,
      "zmax_deleted_ohm": 39.1655, "fpeak_deleted_ghz": 10.0, "nmos_c_pf": 3.14597, "pmos_c_pf": 3.06935,
      "nmos_re_1g_ohm": 40.8771, "pmos_re_1g_ohm": 26.1718, "nmos_re_10g_ohm": 40.8639, "pmos_re_10g_ohm": 25.7334}


@pytest.fixture(scope="module")
def sizes():
    return dc.size_decap()


# SIZING
def test_sizing_against_hand_values(sizes):
    # 12.6 fF/um2 x 250 um2 = 3.15 pF a device, 150 pF / 3.15 pF = 47.6, so 48 devices, 43.2 of them damped.
    # Each of 4 bodies holds 4 x 2.9 = 11.6 ohm: heads 2 x 4.5e-6 / 4e-6 = 2.25 ohm, so the body is
    # 9.35 ohm x 4.02 um / 7 ohm/sq = 5.3697 um.
    assert (sizes.undamped, sizes.damped, sizes.devices) == (5, 43, 48)
    assert sizes.gate_area_um2 == pytest.approx(12000)
    assert sizes.capacitance == pytest.approx(151.2e-12)
    assert sizes.rsil_length_um == pytest.approx(5.37)
    assert sizes.resistance == pytest.approx((7 * 5.37 / 4.02 + 2.25) / 4)


def test_damping_resistor_at_slow_hot_by_hand():
    # 7.98 x 5.37 / 4.02 + 2.25 = 12.910 ohm, times 1 + 3100e-6 x 98 + 0.3e-6 x 98^2 = 1.30668, over 4 bodies
    assert dc.rsil_resistance(4, 5.37, 4, 7.98, 125) == pytest.approx(4.2173, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    ({"capacitance": 9.9e-12}, "total C 9.9 pF is outside 10 to 1000 pF"),
    ({"capacitance": 1001e-12}, "outside 10 to 1000 pF"),
    ({"damped_fraction": 0.951}, "damped fraction 0.951 of the total is outside 0.05 to 0.95"),
    ({"damped_fraction": 0.049}, "outside 0.05 to 0.95"),
    ({"resistance": 0.49}, "damping resistance 0.49 ohm is outside 0.5 to 20 ohm"),
    ({"resistance": 20.1}, "outside 0.5 to 20 ohm"),
    ({"finger_um": 10.005}, "w 10.005 um is outside 0.15 to 10 um"),
    ({"length_um": 0.125}, "l 0.125 um is outside 0.13 to 10 um"),
    ({"fingers": 101}, "ng 101 gates is outside 1 to 100 gates"),
    ({"fingers": 0}, "outside 1 to 100 gates"),
    ({"rsil_width_um": 0.495}, "rsil width 0.495 um is outside 0.5 to 1000 um"),
    ({"rsil_bodies": 0}, "rsil count 0 bodies is outside 1 to 64 bodies"),
    ({"rsil_bodies": 65}, "outside 1 to 64 bodies"),
    ({"finger_um": 5.001}, "off the 5 nm grid"),
    ({"finger_um": 0.25}, "no room for a source or drain contact"),
    ({"dev": "sg13_hv_nmos"}, "not one of sg13_lv_nmos, sg13_lv_pmos"),
    ({"resistance": 0.55, "rsil_bodies": 1}, "heads alone"),
    ({"resistance": 2.5, "rsil_bodies": 1}, "shorter than the kit's 0.5 um"),
    ({"capacitance": 10e-12}, "can't be split"),
    ({"capacitance": "150p"}, "not a finite number"),
    ({"capacitance": math.nan}, "not a finite number"),
    ({"fingers": 50.0}, "not a whole number"),
    ({"rsil_bodies": True}, "not a whole number"),
])
def test_bad_sizes_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        dc.size_decap(**change)


def test_sizes_at_the_limits_pass():
    assert dc.size_decap(damped_fraction=0.95).damped == 46
    assert dc.size_decap(capacitance=1000e-12).devices == 317


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="nokit"):
        dc.size_decap(kit="nokit")


# THE SUBCIRCUIT
def test_subcircuit_holds_kit_devices_only(sizes):
    text = dc.decap_spice(sizes)
    circuit = circuit_from_spice(text)
    assert text.startswith(".subckt da4_decap VDD VSS\n")
    assert " m=" not in text
    gates = [device.nodes[1] for device in circuit.devices if device.model == "sg13_lv_nmos"]
    assert (gates.count("VDD"), gates.count("damped")) == (5, 43)
    assert all(device.nodes[0] == device.nodes[2] == device.nodes[3] == "VSS" for device in circuit.devices
               if device.model == "sg13_lv_nmos")
    resistors = [device for device in circuit.devices if device.model == "rsil"]
    assert [device.nodes for device in resistors] == [("VDD", "damped", "VSS")] * 4
    assert resistors[0].params == {"w": "4u", "l": "5.37u", "b": "0"}


def test_pmos_subcircuit_has_its_well_on_the_upper_node():
    sizes = dc.size_decap(dev="sg13_lv_pmos")
    circuit = circuit_from_spice(dc.decap_spice(sizes))
    nodes = {device.nodes for device in circuit.devices}
    assert nodes == {("VDD", "VSS", "VDD", "VDD"), ("VDD", "damped", "VDD", "VDD"), ("damped", "VSS", "VSS")}


@pytest.mark.parametrize("dev, short", [("sg13_lv_nmos", "Vshort VDD damped 0"),
                                        ("sg13_lv_pmos", "Vshort damped VSS 0")])
def test_shorted_twin_shorts_the_damping_resistor(dev, short):
    text = dc.deck(CORNERS["tt"], load_tech().root, dc.size_decap(dev=dev))
    twin = text[text.index(".subckt da4_decap_shorted"):]
    assert short in twin[:twin.index(".ends")]


# READING
def _output(figures=TT):
    return "\n".join(f"{name} = {value:g}" for name, value in figures.items()) + "\n"


def test_output_is_read():
    assert dc.read_output(_output()) == pytest.approx(TT)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_missing_output_fails(text):
    with pytest.raises(FigureError):
        dc.read_output(text)


def test_truncated_output_fails():
    text = _output()
    with pytest.raises(FigureError, match="missing"):
        dc.read_output(text[: len(text) // 2])


def test_garbled_output_fails():
    with pytest.raises(FigureError):
        dc.read_output(_output().replace("zmax_damped_ohm = 3.87341", "zmax_damped_ohm = 3.8x7341"))


def _fake(tmp_path, body):
    script = tmp_path / "fake-ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("body", ["exit 0\n", "echo 'zmax_damped_ohm = '\n", "exit 1\n",
                                  "echo 'Error: no such vector'\n"])
def test_corner_without_figures_fails(tmp_path, monkeypatch, sizes, body):
    monkeypatch.setattr(runner, "NGSPICE", _fake(tmp_path, body))
    with pytest.raises((FigureError, SimulationError)):
        dc.run_corner(CORNERS["tt"], tmp_path / "run", load_tech().root, sizes)


def test_command_fails_and_writes_no_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "NGSPICE", _fake(tmp_path, "exit 0\n"))
    assert dc.main(["--folder", str(tmp_path / "run")]) == 1
    assert not (tmp_path / "run/decoupling.md").exists()
    assert "decoupling:" in capsys.readouterr().err


def test_missing_kit_models_fail(tmp_path, monkeypatch, sizes):
    monkeypatch.setattr(corners, "OSDI", ("libs.tech/ngspice/osdi/absent.osdi",))
    with pytest.raises(dc.DecouplingError, match="absent"):
        dc.run(tmp_path / "run", sizes)


# HAND CALCULATIONS
def test_oxide_capacitance_by_hand():
    # 3.9 x 8.854e-12 F/m / 2.2404 nm = 15.413 fF/um2, and 1.04 times thicker at ss
    assert dc.oxide_capacitance("sg13_lv_nmos", "tt") == pytest.approx(15.413, abs=1e-3)
    assert dc.oxide_capacitance("sg13_lv_nmos", "ss") == pytest.approx(15.413 / 1.04, abs=1e-3)
    assert dc.oxide_capacitance("sg13_lv_pmos", "tt") == pytest.approx(17.525, abs=1e-3)
    with pytest.raises(ValueError, match="process"):
        dc.oxide_capacitance("sg13_lv_nmos", "xx")


def test_resonance_of_the_lead_with_100_pf():
    assert dc.resonance(1e-9, 100e-12) == pytest.approx(503.29e6, rel=1e-4)
    with pytest.raises(ValueError):
        dc.resonance(1e-9, 0.0)


def test_channel_resistance_by_hand():
    # 0.923165^2 / (12 x 83.1493 mS) = 0.8541 ohm
    assert dc.channel_resistance(83.1493e-3, 0.923165) == pytest.approx(0.8541, abs=1e-4)
    with pytest.raises(ValueError):
        dc.channel_resistance(0.0)
    with pytest.raises(ValueError):
        dc.channel_resistance(0.08, 1.2)


def test_undamped_tank_peaks_at_l_over_rc():
    # 1 nH with 0.1 ohm against 100 pF: L/(R·C) = 100 ohm at 503 MHz
    zmax, frequency = dc.network_peak(100e-12, 0, 0, 1e12)
    assert zmax == pytest.approx(100, rel=0.01)
    assert frequency == pytest.approx(503.3e6, rel=0.002)


# SECOND READINGS
def test_second_readings_pass_at_tt(sizes):
    result = dc.analyse(CORNERS["tt"], sizes, TT)
    assert len(result.checks) == 5
    assert result.derived["density_ff_um2"] == pytest.approx(12.584, abs=1e-3)
    assert result.derived["nmos_channel_10g_ohm"] == pytest.approx(0.7838, abs=1e-4)


@pytest.mark.parametrize("name, factor, label", [
    ("nmos_c_pf", 2.0, "MOS C"),
    ("nmos_c_pf", 0.5, "MOS C"),
    ("nmos_re_10g_ohm", 1.02, "channel"),  # 0.78 ohm above rg becomes 1.6 ohm
    ("damping_ohm", 0.5, "damping"),
    ("fpeak_shorted_ghz", 2.0, "undamped peak"),
    ("fpeak_shorted_ghz", 0.5, "undamped peak"),
    ("zmax_damped_ohm", 2.0, "ideal network"),
])
def test_a_reading_off_by_two_fails(sizes, name, factor, label):
    figures = dict(TT, **{name: TT[name] * factor})
    with pytest.raises(dc.DecouplingError, match=label):
        dc.analyse(CORNERS["tt"], sizes, figures)


# WORST CORNER AND LIMIT
def _result(name, zmax):
    return dc.CornerResult(CORNERS[name], {"zmax_damped_ohm": zmax}, {}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_largest_impedance(order):
    results = [_result("tt", 3.9), _result("slow_hot", 4.2), _result("fast_cold", 4.1)][::order]
    assert dc.worst_corner(results) == ("slow_hot", 4.2)


def test_limit_just_under_and_at_five_ohm():
    assert dc.meets(4.99)
    assert not dc.meets(5.0)
    assert not dc.meets(5.01)
    with pytest.raises(ValueError):
        dc.meets(math.nan)


# NGSPICE
def _run_bench(folder, case):
    kit_root = load_tech().root
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    deck = dc.impedance_deck(CORNERS["tt"], kit_root, (CASES / case).read_text(), {"case": "da4_decap"})
    return dc.read_output(run_ngspice(deck, folder, 60), ("zmax_case_ohm", "fpeak_case_ghz", "load_case_ohm"))


def test_bench_on_an_undamped_100_pf_tank(tmp_path):
    figures = _run_bench(tmp_path, "decoupling_tank.sp")
    zmax, _ = dc.network_peak(100e-12, 0, 0, figures["load_case_ohm"])
    assert figures["fpeak_case_ghz"] == pytest.approx(0.5033, rel=0.01)
    assert figures["zmax_case_ohm"] == pytest.approx(zmax, rel=0.03)


def test_bench_on_an_ideal_damped_network(tmp_path):
    figures = _run_bench(tmp_path, "decoupling_damped.sp")
    zmax, frequency = dc.network_peak(15e-12, 135e-12, 2.9, figures["load_case_ohm"])
    assert figures["zmax_case_ohm"] == pytest.approx(zmax, rel=0.01)
    assert figures["fpeak_case_ghz"] == pytest.approx(frequency / 1e9, rel=0.02)


def test_decoupling_at_tt_stays_under_the_limit(tmp_path, sizes):
    result = dc.run_corner(CORNERS["tt"], tmp_path, load_tech().root, sizes)
    assert dc.meets(result.figures["zmax_damped_ohm"])
    assert not dc.meets(result.figures["zmax_shorted_ohm"])
    assert not dc.meets(result.figures["zmax_deleted_ohm"])
    assert result.figures == pytest.approx(TT, rel=1e-4)
