"""Tests of the rail bounce measurement on a small RC netlist and raw file"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import rail_bounce  # noqa: E402

NETLIST = """* pump_core, extracted by Magic
.subckt pump_core VIN REP SGATE CLK EN OV STOP SER1 SER2 SER3 SNS PH1 PH2 VBUF VSS
X1 t1__a_1 g1n VIN__label0xt1 VSS__label12xt2 sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=10.58 as=2.9 ps=10.58 w=10 l=0.15
X2 VBUF__label11xt3 gmain t4 VBUF__label11xt3 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.25
X3 VIN__label0xt9 VSS sky130_fd_pr__cap_mim_m3_1 l=29.6 w=29.6
Rw0 VSS VSS__label12xt2 12.5
Rw1 VIN VIN__label0xt1 3.1
Rw2 VIN VIN__label0xt9 40.0
Rw3 VBUF VBUF__label11xt3 7.0
.ends pump_core
"""

BENCH = """pump_eff: pump core efficiency at M = 1
vteg teg 0 2
.save v(vin) i(vcell)
.control
tran 1u 700u 500u
echo "efficiency_pct = 1"
.endc
.end
"""


def write_raw(path, names, rows, binary=True):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    if binary:
        data = "\n".join(header + ["Binary:"]).encode() + b"\n" + np.array(rows, dtype="<f8").tobytes()
    else:
        lines = header + ["Values:"]
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]}")
            lines += [f"\t{value}" for value in row[1:]]
        data = ("\n".join(lines) + "\n").encode()
    path.write_bytes(data)


def test_rail_pieces_are_found_per_rail():
    nodes = rail_bounce.rail_nodes(NETLIST)
    assert nodes["VSS"] == ["VSS__label12xt2"]
    assert nodes["VIN"] == ["VIN__label0xt1", "VIN__label0xt9"]
    assert nodes["VBUF"] == ["VBUF__label11xt3"]


def test_switch_end_is_the_transistor_side_of_vin():
    assert rail_bounce.switch_end_nodes(NETLIST, "VIN") == ["VIN__label0xt1"]


def test_deck_saves_pieces_and_writes_raw_after_tran():
    deck = rail_bounce.make_deck(BENCH, ["VSS__label12xt2"], "tools/rail_bounce.py").splitlines()
    assert deck[0] == BENCH.splitlines()[0]
    assert ".save v(xpump.VSS__label12xt2)" in deck
    assert deck.index(".save v(xpump.VSS__label12xt2)") < deck.index(".control")
    assert deck[deck.index("tran 1u 700u 500u") + 1] == "write rails.raw"


def test_bench_without_tran_fails():
    with pytest.raises(ValueError):
        rail_bounce.make_deck("title\n.end\n", ["VSS__1"], "x")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_reads_back(tmp_path, binary):
    raw = tmp_path / "rails.raw"
    write_raw(raw, ["time", "v(vbuf)", "v(xpump.vss__1)"], [[0.0, 1.8, 0.0], [1e-9, 1.75, 0.02]], binary)
    vectors = rail_bounce.read_raw(raw)
    assert vectors["xpump.vss__1"][1] == pytest.approx(0.02)
    assert vectors["vbuf"][0] == pytest.approx(1.8)


def test_excursion_is_taken_from_the_port():
    vectors = {"vbuf": np.array([1.8, 1.75, 1.8]),
               "xpump.vbuf__a": np.array([1.8, 1.70, 1.83]),
               "xpump.vbuf__b": np.array([1.8, 1.74, 1.81])}
    rise, fall, worst = rail_bounce.excursion(vectors, ["VBUF__a", "VBUF__b"], "vbuf")
    assert rise == pytest.approx(0.03)
    assert fall == pytest.approx(-0.05)
    assert worst == "VBUF__a"


@pytest.mark.parametrize("order", [["VSS__small", "VSS__large"], ["VSS__large", "VSS__small"]])
def test_worst_piece_wins_in_either_order(order):
    vectors = {"xpump.vss__small": np.array([0.0, 0.01, -0.02]),
               "xpump.vss__large": np.array([0.0, 0.12, -0.05])}
    rise, fall, worst = rail_bounce.excursion(vectors, order, None)
    assert (rise, fall, worst) == (pytest.approx(0.12), pytest.approx(-0.05), "VSS__large")


def test_missing_piece_fails():
    with pytest.raises(KeyError):
        rail_bounce.excursion({"vbuf": np.zeros(2)}, ["VBUF__gone"], "vbuf")


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "rails.raw"
    raw.write_bytes(b"Title: test\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(ValueError):
        rail_bounce.read_raw(raw)


def test_short_raw_fails(tmp_path):
    raw = tmp_path / "rails.raw"
    write_raw(raw, ["time", "v(vbuf)"], [[0.0, 1.8], [1e-9, 1.7]])
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(ValueError):
        rail_bounce.read_raw(raw)


def test_wire_pieces_leave_out_terminals():
    nodes = ["VSS__label12xt2", "VSS__label12xn40", "VSS__label12xn7", "VSS__label12xt41"]
    assert rail_bounce.wire_pieces(nodes) == ["VSS__label12xn40", "VSS__label12xn7"]
