import pytest

from meissa.spice import merged_fingers

EXTRACTED = """* fingers of an extracted cell
.subckt cell A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.34p ps=2.68u w=0.5u l=4u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.34p ps=2.68u w=0.5u l=4u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.17p pd=1.68u
+ as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.4n ps=3m w=0.5u l=4u pre_layout=0
X4 VSS G VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X5 A VDD B VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X6 A G B VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
C0 A VSS 1f
.ends cell
.subckt other A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
.ends other
"""


def mos(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device_with_their_junctions_added():
    merged = mos(merged_fingers(EXTRACTED))
    first = [words for words in merged if words[0] == "X0"]
    assert len(first) == 2  # one in each subcircuit
    device = params(first[0])
    assert first[0][1:5] == ["A", "G", "B", "VSS"]
    assert float(device["m"]) == 3
    # X1 is drawn the other way round: its as=0.34p belongs to A, the merged drain
    assert float(device["ad"]) == pytest.approx((0.17e-12 + 0.34e-12 + 0.17e-12) / 3)
    assert float(device["as"]) == pytest.approx((0.34e-12 + 0.17e-12 + 0.17e-12) / 3)
    assert float(device["pd"]) == pytest.approx((1.68e-6 + 2.68e-6 + 1.68e-6) / 3)
    assert float(device["ps"]) == pytest.approx((2.68e-6 + 1.68e-6 + 1.68e-6) / 3)


def test_a_dummy_on_one_net_goes_and_every_other_device_stays():
    merged = merged_fingers(EXTRACTED)
    names = [words[0] for words in mos(merged)]
    assert "X3" not in names
    # a dummy whose gate is elsewhere loads G, another gate net or another length is another device
    assert {"X4", "X5", "X6"} <= set(names)
    assert "C0 A VSS 1f" in merged
    assert merged.count(".ends") == 2


def test_fingers_in_different_subcircuits_stay_apart():
    merged = merged_fingers(EXTRACTED)
    other = merged.split(".subckt other")[1]
    assert float(params(mos(other)[0])["m"]) == 1


def test_kit_computed_junctions_merge_only_in_the_same_order():
    text = (".subckt c A B G VSS\n"
            "X0 A G B VSS sg13_lv_nmos w=1u l=1u ng=2 as=0\n"
            "X1 B G A VSS sg13_lv_nmos w=1u l=1u ng=2 as=0\n"
            "X2 A G B VSS sg13_lv_nmos w=1u l=1u ng=2 as=0\n"
            ".ends c\n")
    merged = {words[0]: params(words) for words in mos(merged_fingers(text))}
    assert float(merged["X0"]["m"]) == 2 and float(merged["X0"]["as"]) == 0
    assert float(merged["X1"]["m"]) == 1


def test_a_multiplier_that_is_no_number_fails():
    with pytest.raises(ValueError):
        merged_fingers(".subckt c A G VSS\nX0 A G VSS VSS sg13_lv_nmos w=1u l=1u m={n}\n.ends c\n")


def test_a_comment_after_a_device_is_no_parameter():
    text = (".subckt c A G VSS\n"
            "XM0 A G VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong switch\n"
            "XM1 A G VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
            ".ends c\n")
    (device,) = mos(merged_fingers(text))
    assert float(params(device)["m"]) == 2
