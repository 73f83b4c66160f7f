import numpy as np
import pytest

from measure import netlist, rawfile, stress

DECK = """stress test deck
.subckt cell a b vdd vss
xm1 b a vdd vdd sg13_hv_pmos w=1u l=0.5u
xm2 b a inner vss sg13_lv_nmos w=1u l=0.13u
xm3 inner a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pair a b vdd vss
x1 a mid vdd vss cell
x2 mid b vdd vss cell
.ends
vdd vdd 0 1.2
xdut in out vdd 0 pair
.control
tran 1n 10n
.endc
"""


def deck(tmp_path, text=DECK):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


def test_devices_are_flattened_with_their_nets(tmp_path):
    found = {device.name: device for device in netlist.devices(deck(tmp_path))}
    assert sorted(found) == sorted(f"xdut.x{i}.xm{j}" for i in (1, 2) for j in (1, 2, 3))
    assert found["xdut.x1.xm2"].terminals == {"d": "xdut.mid", "g": "in", "s": "xdut.x1.inner", "b": "0"}
    assert found["xdut.x2.xm1"].terminals == {"d": "out", "g": "xdut.mid", "s": "vdd", "b": "vdd"}
    assert "0" not in netlist.save_list(found.values())


def test_a_wrong_port_count_and_a_missing_include_fail(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.devices(deck(tmp_path, DECK.replace("x2 mid b vdd vss cell", "x2 mid b vdd cell")))
    with pytest.raises(netlist.NetlistError):
        netlist.devices(deck(tmp_path, DECK + ".include nothing_here.spice\n"))


def test_only_the_devices_under_the_named_instances_are_kept(tmp_path):
    found = netlist.devices(deck(tmp_path))
    assert sorted(device.name for device in netlist.under(found, ["xdut.x2"])) == ["xdut.x2.xm1", "xdut.x2.xm2", "xdut.x2.xm3"]
    # A prefix matches whole instance names only
    with pytest.raises(netlist.NetlistError):
        netlist.under(found, ["xdut.x"])


def plot_for(devices, levels, time):
    plot = {"time": time}
    for net in netlist.save_list(devices):
        plot[net] = levels.get(net, np.zeros_like(time))
    return plot


def test_the_worst_pair_is_found_whatever_the_order(tmp_path):
    devices = netlist.devices(deck(tmp_path))
    time = np.linspace(0, 1, 11)
    # 2.0 V across the thin-oxide xm2 of x1 from drain to gate: 0.35 V beyond its 1.65 V rating.
    levels = {"vdd": np.full(11, 1.2), "in": np.zeros(11), "xdut.mid": np.where(time > 0.5, 2.0, 0.0)}
    for order in (devices, devices[::-1]):
        margin, name, pair, peak = stress.worst(order, plot_for(order, levels, time))
        assert margin == pytest.approx(-0.35)
        assert name in ("xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2", "xdut.x2.xm3")
        assert peak == pytest.approx(2.0)
    levels["xdut.mid"] = np.where(time > 0.5, 1.0, 0.0)
    margin, name, pair, peak = stress.worst(devices, plot_for(devices, levels, time))
    assert margin == pytest.approx(1.65 - 1.0)


def test_a_thick_oxide_device_is_held_to_3v3(tmp_path):
    devices = [device for device in netlist.devices(deck(tmp_path)) if device.name == "xdut.x1.xm1"]
    time = np.linspace(0, 1, 5)
    plot = plot_for(devices, {"vdd": np.full(5, 3.0), "in": np.zeros(5), "xdut.mid": np.zeros(5)}, time)
    margin, name, pair, peak = stress.worst(devices, plot)
    assert (margin, name, peak) == (pytest.approx(0.3), "xdut.x1.xm1", pytest.approx(3.0))


def test_a_net_missing_from_the_record_fails(tmp_path):
    devices = netlist.devices(deck(tmp_path))
    plot = {"time": np.linspace(0, 1, 5), "vdd": np.ones(5)}
    with pytest.raises(rawfile.RawError):
        stress.worst(devices, plot)


def test_an_include_through_a_variable_and_separate_cells_are_read(tmp_path, monkeypatch):
    cells = tmp_path / "lib"
    cells.mkdir()
    (cells / "pair.spice").write_text(DECK.split("vdd vdd 0 1.2")[0].split("\n", 1)[1])
    monkeypatch.setenv("CELLS_HOME", str(cells))
    top = "top deck\n.include $CELLS_HOME/pair.spice $ a trailing comment\nxdut in out vdd 0 pair\n"
    assert len(netlist.devices(deck(tmp_path, top))) == 6
    loose = "top deck\nxdut in out vdd 0 pair\n"
    assert len(netlist.devices(deck(tmp_path, loose), [cells / "pair.spice"])) == 6
    with pytest.raises(netlist.NetlistError):
        netlist.devices(deck(tmp_path, loose))
