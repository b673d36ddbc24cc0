import os
import subprocess

import pytest

from benches import ctrl_cosim, sim


def test_bus_order():
    ports = [("a", 1), ("bus", 3)]
    assert ctrl_cosim.bits(ports, "lsb") == ["a", "bus0", "bus1", "bus2"]
    assert ctrl_cosim.bits(ports, "msb") == ["a", "bus2", "bus1", "bus0"]


def test_vectors_follow_the_module_ports():
    text = (ctrl_cosim.ROOT / "rtl" / "fostile_ctrl.sv").read_text()
    header = text[text.index("module fostile_ctrl"):text.index(");")]
    names = [line.split()[-1].rstrip(",") for line in header.splitlines()
             if line.strip().startswith(("input", "output"))]
    assert names == [name for name, _ in ctrl_cosim.INPUTS + ctrl_cosim.OUTPUTS]
    for name, width in ctrl_cosim.INPUTS + ctrl_cosim.OUTPUTS:
        if width > 1:
            assert "[%2d:0] %s" % (width - 1, name) in header


def test_subcircuit_text(tmp_path):
    image = tmp_path / "fostile_ctrl.vvp"
    image.write_text("")
    text = ctrl_cosim.subcircuit(image, tmp_path / "closed")
    assert "a_logic [ d_clk_ref d_rst_n d_early d_up d_dn d_n_cfg3" in text
    assert "+ [ d_band_t14 d_band_t13" in text
    assert 'sim_args=["../fostile_ctrl.vvp"]' in text
    assert text.count("logic_in\n") == 28 and text.count(" logic_out\n") == 46


def test_instance_needs_every_port():
    ports = ["vdd", "vss"] + ctrl_cosim.bits(ctrl_cosim.INPUTS, "lsb")
    ports += ctrl_cosim.bits(ctrl_cosim.OUTPUTS, "lsb")
    connections = {port: port for port in ports}
    line = ctrl_cosim.instance("ctrl", connections)
    words = [word for word in line.split() if word != "+"]
    assert words[1:4] == ["vdd", "vss", "clk_ref"] and words[-1] == "fostile_ctrl"
    del connections["early"]
    with pytest.raises(ctrl_cosim.CosimError):
        ctrl_cosim.instance("ctrl", connections)
    connections["early"] = "early"
    connections["nokit"] = "x"
    with pytest.raises(ctrl_cosim.CosimError):
        ctrl_cosim.instance("ctrl", connections)


def test_missing_or_stale_image_is_refused(tmp_path):
    with pytest.raises(ctrl_cosim.CosimError):
        ctrl_cosim.vvp_image(tmp_path / "none.vvp")
    stale = tmp_path / "stale.vvp"
    stale.write_text("")
    os.utime(stale, (0, 0))
    with pytest.raises(ctrl_cosim.CosimError):
        ctrl_cosim.vvp_image(stale)


def test_image_path_survives_lowercasing(tmp_path):
    upper = tmp_path / "Run"
    upper.mkdir()
    image = upper / "fostile_ctrl.vvp"
    image.write_text("")
    text = ctrl_cosim.subcircuit(image, upper / "closed")
    assert 'sim_args=["../fostile_ctrl.vvp"]' in text
    with pytest.raises(ctrl_cosim.CosimError):
        ctrl_cosim.subcircuit(image, tmp_path / "closed")


def test_deck_with_a_mismatched_controller_fails(tmp_path):
    # an image that cannot be opened can hang ngspice's co-simulator, so the test
    # loads one whose port count is wrong, which ngspice reports the same way
    source = tmp_path / "two.v"
    source.write_text("module two (input a, input b, output y);\n    assign y = a & b;\nendmodule\n")
    run = tmp_path / "run"
    run.mkdir()
    subprocess.run(["iverilog", "-o", str(run / "two.vvp"), str(source)], check=True)
    deck = """* controller with the wrong port count
v1 a 0 pulse(0 1.2 1n 100p 100p 5n 10n)
a_in [%vd(a 0)] [d_a] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6
a_logic [ d_a ] [ d_y ] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["two.vvp"]
.control
tran 1n 20n
.endc
.end
"""
    with pytest.raises(sim.SimError, match="co-simulator"):
        sim.run_deck(deck, run, "mismatched")
