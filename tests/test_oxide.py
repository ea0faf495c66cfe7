import numpy as np
import pytest

from alrun.measure.oxide import OxideError, Transistor, deck_instances, read_raw, transistors, worst_stress

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def write_raw(path, names, data, points=None, flags="real"):
    data = np.asarray(data, dtype=float)
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0] if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


# RAW FILES
def test_raw_file_is_read(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)", "b"], [[0, 1, 2], [1, 3, 4]])
    names, data = read_raw(path)
    assert names == ["time", "v(a)", "b"]
    assert data[1, 2] == 4


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OxideError):
        read_raw(tmp_path / "none.raw")


def test_raw_file_cut_short_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "a"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(OxideError):
        read_raw(path)


def test_complex_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "a"], [[0, 1]], flags="complex")
    with pytest.raises(OxideError):
        read_raw(path)


def test_ascii_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(OxideError):
        read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "a"], [[0, np.nan], [1, 2]])
    with pytest.raises(OxideError):
        read_raw(path)


# NETLISTS
CELLS = f"""* cells
.subckt sw A B G VSS
XM1 A G B VSS {NFET} w=1 l=0.35
XM2 A G
+ B VSS {NFET} w=1 l=0.35
C1 A B 1f
.ends
.subckt lonely A
C1 A 0 1f
.ends
"""


def test_transistors_take_the_deck_nets():
    devices = transistors(CELLS, [("XS", ["IN", "OUT", "BOOT", "0"], "sw")])
    assert [d.name for d in devices] == ["xs.xm1", "xs.xm2"]
    assert devices[0] == Transistor("xs.xm1", "n", "in", "boot", "out", "0")


def test_inner_nets_take_the_instance_path():
    cells = CELLS.replace("XM1 A G B VSS", "XM1 A G MID VSS")
    assert transistors(cells, [("XS", ["IN", "OUT", "BOOT", "VSS"], "sw")])[0].source == "xs.mid"


@pytest.mark.parametrize(
    "instances",
    [
        [("XS", ["IN", "OUT", "BOOT"], "sw")],  # a net short
        [("XS", ["IN"], "none")],  # no such cell
        [("XL", ["IN"], "lonely")],  # no transistor
    ],
)
def test_bad_instances_fail(instances):
    with pytest.raises(OxideError):
        transistors(CELLS, instances)


def test_deck_instances_skip_subcircuit_bodies():
    deck = "title\nXA 1 2 sw\n.subckt wrap P\nXB P P sw\n.ends\nXC 3\n+ 4 sw\nXD 5 other\n"
    assert deck_instances(deck, ["sw"]) == [("XA", ["1", "2"], "sw"), ("XC", ["3", "4"], "sw")]


# STRESS
def run(devices, columns):
    names = ["time"] + list(columns)
    points = len(next(iter(columns.values())))
    data = np.column_stack([np.arange(points) * 1e-9] + [np.asarray(v, dtype=float) for v in columns.values()])
    return worst_stress(devices, names, data)


SWITCH = Transistor("x.m", "n", "d", "g", "s", "0")


def test_gate_to_source_is_found():
    worst, _ = run([SWITCH], {"d": [0, 0], "g": [0, 1.19], "s": [0, 0]})
    assert worst.volts == pytest.approx(1.19) and worst.terminal in ("gs", "gd")


def test_just_past_the_supply_is_reported():
    worst, _ = run([SWITCH], {"d": [0.5, 0.5], "g": [0.5, 1.71], "s": [0.5, 0.5]})
    assert worst.volts == pytest.approx(1.21) and worst.volts > 1.2


def test_body_is_not_counted_under_a_channel():
    # a boosted switch: gate at VIN + VDD above both ends, 2.3 V to the body
    worst, screened = run([SWITCH], {"d": [1.1, 1.1], "g": [1.1, 2.3], "s": [1.1, 1.1]})
    assert worst.volts == pytest.approx(1.2)
    assert screened == pytest.approx(2.3)


def test_body_counts_when_the_gate_is_below_the_channel():
    # gate at 1.5 V but both ends higher, so the surface faces the body
    worst, _ = run([SWITCH], {"d": [0.2, 1.6], "g": [0, 1.5], "s": [0.2, 1.6]})
    assert worst.terminal == "gb" and worst.volts == pytest.approx(1.5)


def test_pfet_body_counts_when_the_gate_is_above_the_channel():
    pfet = Transistor("x.p", "p", "d", "g", "s", "w")
    worst, _ = run([pfet], {"d": [0.2, 0.2], "g": [0.3, 0.3], "s": [0.2, 0.2], "w": [0, 1.7]})
    assert worst.terminal == "gb" and worst.volts == pytest.approx(1.4)


def test_pfet_body_is_not_counted_with_the_gate_below_its_ends():
    pfet = Transistor("x.p", "p", "d", "g", "s", "w")
    worst, _ = run([pfet], {"d": [2.3, 2.3], "g": [1.1, 1.1], "s": [2.3, 2.3], "w": [2.3, 2.3]})
    assert worst.volts == pytest.approx(1.2)


def test_the_worst_device_is_found_in_either_order():
    a = Transistor("x.a", "n", "d", "ga", "s", "0")
    b = Transistor("x.b", "n", "d", "gb", "s", "0")
    columns = {"d": [0, 0], "ga": [0, 1.0], "gb": [0, 1.1], "s": [0, 0]}
    assert run([a, b], columns)[0].device.name == "x.b"
    assert run([b, a], columns)[0].device.name == "x.b"


def test_the_worst_instant_is_reported():
    worst, _ = run([SWITCH], {"d": [0, 0, 0], "g": [0.2, 1.1, 0.3], "s": [0, 0, 0]})
    assert worst.time == pytest.approx(1e-9)


def test_a_missing_node_fails():
    with pytest.raises(OxideError):
        run([SWITCH], {"d": [0, 0], "g": [0, 1]})


def test_no_device_fails():
    with pytest.raises(OxideError):
        run([], {"d": [0, 0]})
