# ---------------------------------------------------------------------------
# test_heads.py            head model copies, legs and worst drift
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "heads"
sys.path.insert(0, str(ROOT / "tools"))
import heads  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def head_card(copy):
    start, end = heads.model_card(copy, "rhead_model")
    return copy[start:end]


# ---------------------------------------------------------------------------
# Copies of the kit's res_high_po
# ---------------------------------------------------------------------------

def test_body_copy_gives_the_head_the_body_coefficient():
    copy, values = heads.head_copy(case("res_high_po_kit.spice"), "body")
    head = head_card(copy)
    assert "tc1 = {tc1sky130_fd_pr__res_generic_pobody}" in head
    assert "tc2 = {tc2sky130_fd_pr__res_generic_pobody}" in head
    assert "tnom = 30" in head
    assert values["tnom"] == "30"
    assert copy.count(".subckt  res_high_po_body_heads r0 r1 b") == 1
    assert ".ends res_high_po_body_heads" in copy
    assert "sky130_fd_pr__res_high_po r0" not in copy


def test_commented_copy_reads_the_kit_comment():
    copy, values = heads.head_copy(case("res_high_po_kit.spice"), "commented")
    assert values == {"tc1": "-4.3e-4", "tc2": "12e-6", "tnom": "30"}
    assert "+ tc1 = -4.3e-4 tc2 = 12e-6 tnom = 30" in head_card(copy)
    assert copy.count(".subckt  res_high_po_commented_heads r0 r1 b") == 1
    assert ".ends res_high_po_commented_heads" in copy
    assert "sky130_fd_pr__res_high_po r0" not in copy

    # the body keeps its own coefficient
    start, end = heads.model_card(copy, "rbody_model")
    assert "tc1 = {tc1sky130_fd_pr__res_generic_pobody}" in copy[start:end]


def test_commented_coefficient_follows_the_kit_text():
    kit = case("res_high_po_kit.spice").replace("tc1=-4.3e-4    tc2=12e-6", "tc1=-2.1e-4    tc2=-7e-6")
    _, values = heads.head_copy(kit, "commented")
    assert (values["tc1"], values["tc2"]) == ("-2.1e-4", "-7e-6")


def test_kit_without_the_commented_card_fails():
    kit = case("res_high_po_kit.spice").replace("*   model rhead_model r2", "*   model other_model r2")
    with pytest.raises(heads.HeadsError, match="commented card"):
        heads.head_copy(kit, "commented")


def test_commented_card_without_a_coefficient_fails():
    kit = case("res_high_po_kit.spice").replace("tc1=-4.3e-4    tc2=12e-6   tnom=30\n", "\n")
    with pytest.raises(heads.HeadsError, match="tc1"):
        heads.head_copy(kit, "commented")


def test_garbled_commented_coefficient_fails():
    kit = case("res_high_po_kit.spice").replace("tc2=12e-6", "tc2=twelve")
    with pytest.raises(heads.HeadsError, match="tc2"):
        heads.head_copy(kit, "commented")


@pytest.mark.parametrize("variant", ["body", "commented"])
def test_head_that_already_has_a_coefficient_fails(variant):
    kit = case("res_high_po_kit.spice").replace(".model rhead_model r ", ".model rhead_model r tc1 = 1e-3")
    with pytest.raises(heads.HeadsError, match="already"):
        heads.head_copy(kit, variant)


def test_body_without_a_coefficient_fails():
    kit = case("res_high_po_kit.spice").replace("tnom = 30", "")
    with pytest.raises(heads.HeadsError, match="tnom"):
        heads.head_copy(kit, "body")


def test_kit_without_res_high_po_fails():
    kit = case("res_high_po_kit.spice").replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po")
    with pytest.raises(heads.HeadsError, match="no subcircuit"):
        heads.head_copy(kit, "commented")


# ---------------------------------------------------------------------------
# Netlists of the variants
# ---------------------------------------------------------------------------

def test_kit_variant_leaves_the_netlist_as_it_is():
    netlist = case("netlist.spice")
    text, count, values = heads.variant_netlist(netlist, "kit", case("res_high_po_kit.spice"))
    assert text == netlist and count == 4 and values == {}


@pytest.mark.parametrize("variant", ["body", "commented"])
def test_variant_netlist_takes_every_instance_and_no_other(variant):
    text, count, _ = heads.variant_netlist(case("netlist.spice"), variant, case("res_high_po_kit.spice"))
    name = heads.COPIES[variant]
    assert count == 4
    assert text.count(f" {name} w=") == 4
    assert text.count(" sky130_fd_pr__res_generic_po w=") == 2
    assert f".subckt  {name} r0 r1 b" in text
    assert "sky130_fd_pr__res_high_po w=" not in text


@pytest.mark.parametrize("variant", heads.VARIANTS)
def test_netlist_without_res_high_po_fails(variant):
    with pytest.raises(heads.HeadsError, match="no sky130_fd_pr__res_high_po"):
        heads.variant_netlist("xr a b sky130_fd_pr__res_generic_po w=2 l=4\n", variant,
                              case("res_high_po_kit.spice"))


def test_thresholds_are_cut_from_the_netlist():
    cell = heads.subckt(case("netlist.spice"), "thresholds", "the netlist")
    assert cell.startswith(".subckt thresholds") and cell.endswith(".ends thresholds")
    assert "xrb" not in cell
    with pytest.raises(heads.HeadsError, match="no subcircuit"):
        heads.subckt(case("netlist.spice"), "ramp", "the netlist")


# ---------------------------------------------------------------------------
# Head share of the legs
# ---------------------------------------------------------------------------

def test_legs_run_from_threshold_to_ground():
    cell = case("thresholds_legs.spice")
    assert [one[0] for one in heads.leg(cell, "VH")] == ["xrh_g", "xrh001", "xrh002"]
    assert [one[0] for one in heads.leg(cell, "VL")] == ["xrl_g", "xrl_h"]


def test_branching_leg_fails():
    with pytest.raises(heads.HeadsError, match="H001"):
        heads.leg(case("thresholds_branch.spice"), "VH")


def test_head_share_of_known_voltages():
    # RH: 0.1 V generic, heads 0.1 V each, bodies 0.3 and 0.4 V.
    # RL: 0.9 V generic, head 0.02 V, body 0.08 V.
    voltages = {"vh": 1.0, "h001": 0.9, "xrh001.rb": 0.8, "h002": 0.5, "xrh002.rb": 0.4,
                "vl": 1.0, "l1": 0.1, "xrl_h.rb": 0.08}
    shares = heads.head_share(voltages, case("thresholds_legs.spice"), "rb")
    assert shares["rh"][0] == pytest.approx(20.0)
    assert shares["rl"][0] == pytest.approx(2.0)
    assert shares["rh"][1] == pytest.approx(1.0 / heads.LEG_CURRENT)


def test_head_share_with_a_missing_node_fails():
    voltages = {"vh": 1.0, "h001": 0.9, "xrh001.rb": 0.8, "h002": 0.5, "vl": 1.0, "l1": 0.1,
                "xrl_h.rb": 0.08}
    with pytest.raises(KeyError):
        heads.head_share(voltages, case("thresholds_legs.spice"), "rb")


# ---------------------------------------------------------------------------
# Worst drift
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("drift, worst", [
    ({-40: -0.41, 0: -0.20, 85: 0.34, 125: -1.21}, -1.21),
    ({-40: 1.21, 0: -0.20, 85: 0.34, 125: -0.41}, 1.21),
    ({-40: -0.80, 0: 0.10, 85: 0.90, 125: 0.30}, 0.90),
    ({-40: 0.90, 0: 0.10, 85: -0.80, 125: 0.30}, 0.90),
])
def test_worst_drift_keeps_the_sign_of_the_largest(drift, worst):
    assert heads.worst_drift(drift) == worst


def test_worst_drift_of_nothing_fails():
    with pytest.raises(heads.HeadsError):
        heads.worst_drift({})


def test_drift_figures_are_named_by_temperature():
    found = heads.drift_figures("commented", {-40: 0.5, 0: 0.2, 85: -0.7, 125: -2.6})
    assert found == [("commented_drift_pct_m40c", 0.5), ("commented_drift_pct_0c", 0.2),
                     ("commented_drift_pct_85c", -0.7), ("commented_drift_pct_125c", -2.6),
                     ("commented_drift_pct", -2.6)]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_bench_outside_signoff_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(heads.HeadsError, match="SIGNOFF_DIR"):
        heads.main([])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(OSError):
        heads.main(["--folder", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")])
