import os

import pytest
from listed import listed_miss

from runmatch.study import energy
from runmatch.study.energy import EnergyError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

NETLIST = """\
.subckt strongarm clk inp inn qp qn vdd vss
XM1 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM2 dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.15
XM3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM4 qp dp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM5 qp dp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends strongarm
"""
SUPPLY_TERMINALS = {("xm1", "g"), ("xm3", "g"), ("xm3", "s"), ("xm3", "b"), ("xm4", "s"), ("xm4", "b")}


def bench():
    with open(os.path.join(ROOT, energy.BENCH)) as handle:
        return handle.read()


# ---- the split netlist

def test_every_vdd_and_clk_terminal_gets_its_own_source():
    text, branches = energy.split(NETLIST)
    assert {(branch["device"], branch["terminal"]) for branch in branches} == SUPPLY_TERMINALS
    sources = [line.split() for line in text.splitlines() if line.startswith("vb_")]
    assert len(sources) == len(SUPPLY_TERMINALS)
    for name, inner, net, value in sources:
        assert value == "0" and net in ("vdd", "clk")
        assert sum(inner in line.split() for line in text.splitlines()) == 2, inner
    assert "XM3 dp clk_xm3_g vdd_xm3_s vdd_xm3_b" in text
    assert "XM4 qp dp vdd_xm4_s vdd_xm4_b" in text


def test_the_split_changes_nothing_else():
    text, branches = energy.split(NETLIST)
    kept = [line for line in text.splitlines() if not line.startswith("vb_")]
    for branch in branches:
        kept = [line.replace(f"{branch['net']}_{branch['device']}_{branch['terminal']}", branch["net"]) for line in kept]
    assert kept == NETLIST.splitlines()


def test_a_netlist_with_no_vdd_or_clk_terminal_fails():
    netlist = NETLIST.replace("clk", "ck").replace("vdd", "vpwr")
    with pytest.raises(EnergyError, match="no transistor terminal on vdd or clk"):
        energy.split(netlist)


def test_an_element_on_vdd_that_is_not_a_transistor_fails():
    netlist = NETLIST.replace(".ends", "c1 dp vdd 1f\n.ends")
    with pytest.raises(EnergyError, match="c1 is tied to vdd"):
        energy.split(netlist)


def test_two_subcircuits_fail():
    with pytest.raises(EnergyError, match="2 subcircuits"):
        energy.split(NETLIST + NETLIST.replace("strongarm", "other"))


# ---- the deck

def test_the_deck_keeps_the_bench_and_takes_its_windows():
    text, branches = energy.split(NETLIST, nodes=energy.NODES)
    written, plan = energy.deck(bench(), text, branches)
    original = bench().splitlines()
    remaining = iter(written.splitlines()[1:])
    assert all(line in remaining for line in original[1:]), "the bench's lines are not all kept in order"
    assert written.splitlines()[0].startswith(original[0])
    assert "meas tran qb_pos_0 integ i(v.xpos.vb_xm1_g) from=$&tmeas to=$&tup" in written
    assert "integ i(v.xneg.vb_xm4_s) from=$&tmeas to=$&tend" in written
    assert plan["copies"]["pos"]["loads"] == {"qp": pytest.approx(5e-15), "qn": pytest.approx(5e-15)}


def test_a_bench_without_the_clock_integration_fails():
    changed = bench().replace("meas tran qclk_pos integ i(vclkp)", "meas tran qclk_pos avg i(vclkp)")
    text, branches = energy.split(NETLIST)
    with pytest.raises(EnergyError, match="integrates no source on clk of xpos"):
        energy.deck(changed, text, branches)


def test_without_their_own_reset_dp_is_pulled_up_from_outp():
    netlist = NETLIST.replace("XM3 dp clk vdd vdd", "XM3 outp clk vdd vdd").replace(
        ".ends", "XM6 outp outn dp vss sky130_fd_pr__nfet_01v8 L=0.25 W=1\n.ends")
    _, branches = energy.split(netlist, nodes=energy.NODES)
    ups = energy.pull_ups(branches)
    assert ups["dp"][0] == ["vn_xm6_s"]
    assert ups["outp"] == (["vn_xm3_d"], ["vn_xm6_s"])
    assert ups["tail"] == (["vn_xm1_d", "vn_xm2_s"], [])
    assert ups["dp"][1] == ["vn_xm2_s"]


# ---- reading a run

def figures(total_pos=10.0, total_neg=10.0, pos=None, neg=None, drop=None, garble=None):
    """A log of the small netlist's branches; each sign's branches add up to its total unless given."""
    _, branches = energy.split(NETLIST)
    keys = [f"{branch['device']}_{branch['terminal']}" for branch in branches]
    lines = ["supply_v = 1.8", f"energy_pos_fj = {total_pos}", f"energy_neg_fj = {total_neg}"]
    for sign, total, sum_ in (("pos", total_pos, pos), ("neg", total_neg, neg)):
        share = (total if sum_ is None else sum_) / len(keys)
        lines += [f"e_{sign}_{key} = {share!r}" for key in keys]
    lines = [line for line in lines if line.split(" =")[0] != drop]
    lines = [f"{line.split(' =')[0]} = 1.2.3" if line.split(" =")[0] == garble else line for line in lines]
    return branches, "\n".join(lines) + "\n"


def read(tmp_path, **options):
    branches, text = figures(**options)
    log = tmp_path / "run.log"
    log.write_text(text)
    return energy.read_run(str(log), branches, {"nodes": []})


def test_a_run_reads_back_and_adds_up(tmp_path):
    run = read(tmp_path)
    assert energy.check_sum(run) == {"pos": pytest.approx(10.0), "neg": pytest.approx(10.0)}


def test_a_branch_missing_from_the_log_fails(tmp_path):
    with pytest.raises(EnergyError, match="no e_neg_xm3_s"):
        read(tmp_path, drop="e_neg_xm3_s")


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(EnergyError, match="no number"):
        read(tmp_path, garble="e_pos_xm4_b")


def test_a_missing_total_fails(tmp_path):
    with pytest.raises(EnergyError, match="no energy_neg_fj"):
        read(tmp_path, drop="energy_neg_fj")


def test_a_missing_log_fails(tmp_path):
    branches, _ = figures()
    with pytest.raises(EnergyError, match="no such file"):
        energy.read_run(str(tmp_path / "run.log"), branches, {"nodes": []})


@pytest.mark.parametrize("sign, label", [("pos", r"\+dvin"), ("neg", "-dvin")])
@pytest.mark.parametrize("share", [1.021, 0.979])
def test_branches_2_1_percent_off_the_total_fail(tmp_path, sign, label, share):
    run = read(tmp_path, **{sign: 100.0 * share}, total_pos=100.0, total_neg=100.0)
    with pytest.raises(EnergyError, match=rf"^{label}: the branches add up to {100 * share:.2f} fJ against "
                                          rf"the bench's total of 100.00 fJ"):
        energy.check_sum(run)


@pytest.mark.parametrize("sign", ["pos", "neg"])
@pytest.mark.parametrize("share", [1.019, 0.981])
def test_branches_1_9_percent_off_the_total_pass(tmp_path, sign, share):
    run = read(tmp_path, **{sign: 100.0 * share}, total_pos=100.0, total_neg=100.0)
    assert energy.check_sum(run)[sign] == pytest.approx(100.0 * share)


@pytest.mark.parametrize("pos, neg, sign", [(150.0, 140.0, "pos"), (140.0, 150.0, "neg")])
def test_the_larger_sign_is_taken(tmp_path, pos, neg, sign):
    run = read(tmp_path, total_pos=pos, total_neg=neg)
    assert energy.check_sum(run) == {"pos": pytest.approx(pos), "neg": pytest.approx(neg)}
    assert energy.larger(run["totals"]) == (sign, 150.0)


def test_the_load_check_takes_the_deciding_inverter_pfet(tmp_path):
    run = read(tmp_path)
    _, branches = energy.split(NETLIST)
    run["branches"] = {key: 0.0 for key in run["branches"]}
    run["branches"][("xm4", "s", "pos")] = 15.0
    run["branches"][("xm4", "b", "pos")] = 2.0
    loads = {"pos": {"qp": 5e-15}, "neg": {"qn": 5e-15}}
    with pytest.raises(EnergyError, match="0 output inverter pfets drive qn"):
        energy.load_check(run, branches, loads)
    netlist = NETLIST.replace(".ends", "XM6 qn dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42\n.ends")
    _, branches = energy.split(netlist)
    found = energy.load_check(run, branches, loads)
    assert found["pos"]["hand_fj"] == pytest.approx(16.2)
    assert found["pos"]["branch_fj"] == pytest.approx(17.0)
    assert found["pos"]["off"] == pytest.approx(0.8 / 16.2)


# ---- the command

@pytest.mark.parametrize("netlist", ["tests/cases/offset_ideal.spice", "build/spice/energy/strongarm.spice",
                                     "/tmp/strongarm.spice", "build/spice/missing.spice"])
def test_a_netlist_outside_the_candidates_or_missing_stops_with_one_line(netlist, capsys):
    assert energy.main(["--check", "--netlist", netlist]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("make energy: NETLIST") and "build/spice/" in error
    assert energy.main(["--netlist", netlist]) == 2
    assert capsys.readouterr().err.startswith("energy: --netlist")


def test_the_committed_schematic_is_taken(capsys):
    assert energy.main(["--check", "--netlist", "cells/strongarm.spice"]) == 0
    assert capsys.readouterr().err == ""


def test_the_tables_go_between_the_markers_only():
    document = f"Energy\n\nintro\n\n{energy.BEGIN}\n\nold\n\n{energy.END}\n\nafter\n"
    assert energy.place(document, "new\n") == f"Energy\n\nintro\n\n{energy.BEGIN}\n\nnew\n\n{energy.END}\n\nafter\n"
    with pytest.raises(EnergyError, match="no single pair of markers"):
        energy.place("Energy\n", "new\n")


# ---- the committed schematic, simulated (run by make test beside the bench cases)

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return energy.study(os.path.join(ROOT, energy.COMMITTED), str(tmp_path_factory.mktemp("energy")))


class TestCommittedSchematic:
    def test_the_branches_add_up_to_the_bench_total(self, committed):
        for sign, label in energy.SIGNS.items():
            total = committed["run"]["totals"][sign]
            print(f"{label}: branches {committed['sums'][sign]:.2f} fJ, bench {total:.2f} fJ")
            assert abs(committed["sums"][sign] - total) <= energy.SHARE * total

    @listed_miss("energy_load_hand_figure")
    def test_the_inverter_pfet_matches_the_load_hand_figure(self, committed):
        for sign, found in committed["load"].items():
            print(f"{energy.SIGNS[sign]}: {found['device']} {found['branch_fj']:.2f} fJ, hand {found['hand_fj']:.2f} fJ")
        assert all(abs(found["off"]) <= energy.LOAD_SHARE for found in committed["load"].values())
