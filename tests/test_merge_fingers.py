# ------------------------------------------------------------------------------
# test_merge_fingers.py   parallel finger merge of the extracted core
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

PAIR = """* core, extracted
.subckt core DP CS GP VSS
X0 DP GP CS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 CS GP DP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 DP GP CS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p
+ ps=2.38u w=2u l=0.13u pre_layout=0
C0 DP VSS 1.5f
X3 DP CS cap_cmim w=6.2u l=6.2u
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def params(tokens):
    return {key: value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def test_swapped_fingers_merge_with_junction_totals():
    merged, before, after = merge_fingers.merge(PAIR)
    assert (before, after) == (3, 1)
    (device,) = devices(merged)
    assert device[1:5] == ["DP", "GP", "CS", "VSS"]
    values = params(device)
    assert values["w"] == "2u"
    assert values["m"] == "3"
    # drain of X0 and X2 is DP, X1 has DP as its source; m multiplies each copy again
    assert 3 * float(values["ad"]) == pytest.approx(3 * 0.38e-12)
    assert 3 * float(values["as"]) == pytest.approx((0.68 + 0.38 + 0.38) * 1e-12)
    assert 3 * float(values["ps"]) == pytest.approx((4.68 + 2.38 + 2.38) * 1e-6)
    assert "ng" not in values


def test_other_elements_pass_unchanged():
    merged, _, _ = merge_fingers.merge(PAIR)
    assert "C0 DP VSS 1.5f" in merged
    assert "X3 DP CS cap_cmim w=6.2u l=6.2u" in merged
    assert merged.index(".subckt") < merged.index("sg13_lv_nmos") < merged.index(".ends")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_fingers_stay_apart_in_either_order(order):
    lines = ["X0 D G S VSS sg13_lv_nmos w=2u l=0.13u as=1p ad=1p ps=1u pd=1u",
             "X1 D G S VSS sg13_lv_nmos w=1u l=0.13u as=2p ad=2p ps=2u pd=2u",
             "X2 D G S VSS sg13_lv_nmos w=2u l=0.13u as=3p ad=3p ps=3u pd=3u"]
    text = "\n".join([lines[order[0]], lines[order[1]], lines[2]]) + "\n"
    merged, before, after = merge_fingers.merge(text)
    assert (before, after) == (3, 2)
    widths = {params(d)["w"]: params(d) for d in devices(merged)}
    assert set(widths) == {"2u", "1u"}
    assert widths["2u"]["m"] == "2"
    assert float(widths["2u"]["as"]) == pytest.approx(2e-12)
    assert widths["1u"]["m"] == "1"
    assert float(widths["1u"]["as"]) == pytest.approx(2e-12)


def test_m_instances_count_every_copy():
    text = ("X0 D G S B sg13_lv_pmos w=2u m=2 l=0.13u as=1p ad=1p ps=1u pd=1u\n"
            "X1 D G S B sg13_lv_pmos w=2u l=0.13u as=4p ad=1p ps=1u pd=1u\n")
    merged, _, after = merge_fingers.merge(text)
    assert after == 1
    values = params(devices(merged)[0])
    assert values["m"] == "3"
    # totals: 2 x 1p + 4p over three copies
    assert 3 * float(values["as"]) == pytest.approx(6e-12)


def test_different_gates_do_not_merge():
    text = ("X0 D G1 S B sg13_lv_nmos w=2u l=0.13u\n"
            "X1 D G2 S B sg13_lv_nmos w=2u l=0.13u\n")
    assert merge_fingers.merge(text)[2] == 2


def test_garbled_instances_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 D G S sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 D G S B sg13_lv_nmos l=0.13u\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 D G S B sg13_lv_nmos w=2q l=0.13u\n")


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nC0 a b 1f\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
