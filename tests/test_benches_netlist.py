"""netlist_prep: LVS- and kpex-form DUT netlists to simulation netlists; every bad line raises."""
from pathlib import Path

import pytest

from dalnac.benches.netlist_prep import NetlistError, parse_number, prepare_file, prepare_text

CASES = Path(__file__).parent / "cases"

HEAD = ".subckt lna IN OUT VDD VSS VB VCAS\n"
TAIL = ".ends lna\n"


def lines_of(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln and not ln.startswith("*")]


def test_lvs_form_becomes_kit_subckt_instances():
    text = HEAD + (
        "M1 d1 g VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
        "R1 VDD OUT VSS rppd w=1u l=2u\n"
        "C1 IN g cap_cmim w=20u l=20u\n") + TAIL
    out = prepare_text(text, "lna")
    assert lines_of(out.text) == [
        ".subckt lna IN OUT VDD VSS VB VCAS",
        "XM1 d1 g VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1",
        "XR1 VDD OUT VSS rppd w=1e-06 l=2e-06",
        "XC1 IN g cap_cmim w=2e-05 l=2e-05",
        ".ends"]
    assert out.devices == {"sg13_lv_nmos": 1, "rppd": 1, "cap_cmim": 1}
    assert out.ports == ["IN", "OUT", "VDD", "VSS", "VB", "VCAS"]


def test_kpex_form_with_parasitics_and_dollar_names():
    text = ("* extracted\n.SUBCKT lna VDD IN OUT VSS VB VCAS\n"
            "X$1 $5 g VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13\n"
            "+ ps=4.68e-06 pd=4.68e-06\n"
            "Cext_1_2 $5 VSS 1.5f\n"
            "R$7 g \\$9 12.5\n"
            "C$2 \\$9 IN cap_cmim w=20u l=20u A=400p P=80u m=1\n"
            "X$3 VSS VSS ptap1\n"
            ".ENDS lna\n")
    out = prepare_text(text, "lna")
    body = lines_of(out.text)
    assert body[0] == ".subckt lna VDD IN OUT VSS VB VCAS"
    assert body[1].startswith("X_1 n_5 g VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13")
    assert "ps=4.68e-06 pd=4.68e-06" in body[1]
    assert body[2] == "Cext_1_2 n_5 VSS 1.5e-15"
    assert body[3] == "R_7 g n_9 12.5"
    assert body[4] == "XC_2 n_9 IN cap_cmim w=2e-05 l=2e-05 m=1"  # A and P agree: dropped
    assert body[5] == "X_3 VSS VSS ptap1"
    assert out.parasitic_c == 1 and out.parasitic_r == 1
    assert "$" not in out.text
    assert out.renamed["$5"] == "n_5"


def test_ports_any_order_and_case_are_mapped():
    text = ".subckt lna vcas vb vss vdd out in\nR1 in out vss rppd w=1u l=1u\n.ends\n"
    out = prepare_text(text, "lna")
    assert out.ports == ["VCAS", "VB", "VSS", "VDD", "OUT", "IN"]
    assert "XR1 IN OUT VSS rppd" in out.text


def test_hierarchy_with_local_subckt():
    text = (".subckt unit a b s\nM1 a b s s sg13_lv_nmos w=1u l=0.13u\n.ends\n"
            + HEAD + "X1 OUT IN VSS unit\n" + TAIL)
    out = prepare_text(text, "lna")
    assert "X1 OUT IN VSS unit" in out.text
    assert out.devices == {"sg13_lv_nmos": 1}


def test_bench_dut_case_converts(tmp_path):
    out = prepare_file(CASES / "bench_dut.spice", "bench_dut", tmp_path / "dut.spice")
    assert (tmp_path / "dut.spice").read_text() == out.text
    assert out.devices == {"sg13_lv_nmos": 2, "rppd": 3, "cap_cmim": 2}


@pytest.mark.parametrize("line, why", [
    ("M1 d g VSS VSS sg13_lv_nmos w=2x l=0.13u", "not a SPICE number"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u nf=2", "does not take"),
    ("M1 d g VSS VSS sg13_lv_nmos l=0.13u", "lacks"),
    ("M1 d g VSS sg13_lv_nmos w=2u l=0.13u", "needs 4 nodes"),
    ("M1 d g VSS VSS nokit_nmos w=2u l=0.13u", "not a kit device"),
    ("M1 d g VSS VSS rppd w=2u l=0.13u", "not a kit device"),
    ("R1 a b rppd w=1u l=1u", "needs 3 nodes"),
    ("R1 a b VSS rppd w=-1u l=1u", "not positive"),
    ("R1 a b 0", "not positive"),
    ("C1 a b -1f", "negative"),
    ("C1 a b cap_cmim w=20u l=20u A=300p", "disagrees"),
    ("C1 a b cap_cmim w=20u l=20u P=70u", "disagrees"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u m=1.5", "not a count"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u w=3u", "given twice"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u = 3", "not a SPICE number"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=", "garbled"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u extra", "after the parameters"),
    ("L1 a b 1n", "cannot convert"),
    ("V1 a 0 1", "cannot convert"),
    ("B1 a 0 V=1", "cannot convert"),
    ("X1 a b nosuchcell", "not a kit device"),
    (".include other.spice", "not allowed"),
    ("R1 Net NET 10", "differ only in case"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u\nM1 e g VSS VSS sg13_lv_nmos w=2u l=0.13u",
     "used twice"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u\nXM1 e g VSS VSS sg13_lv_nmos w=2u l=0.13u",
     "used twice"),
])
def test_garbled_line_raises(line, why):
    text = HEAD + "M0 d0 g VSS VSS sg13_lv_nmos w=2u l=0.13u\n" + line + "\n" + TAIL
    with pytest.raises(NetlistError, match=why):
        prepare_text(text, "lna")


@pytest.mark.parametrize("text, why", [
    (HEAD + "M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u\n", "no .ends"),
    ("M1 d g VSS VSS sg13_lv_nmos w=2u l=0.13u\n" + HEAD + TAIL, "outside"),
    (".subckt lna IN OUT VDD VSS VB\nR1 IN OUT VSS rppd w=1u l=1u\n.ends\n", "ports"),
    (".subckt lna IN OUT VDD VSS VB VB\nR1 IN OUT VSS rppd w=1u l=1u\n.ends\n", "ports"),
    (".subckt other IN OUT VDD VSS VB VCAS\n.ends\n", "no .subckt lna"),
    (HEAD + TAIL, "no kit device"),
    ("+ w=1u\n" + HEAD + TAIL, "continuation"),
    (HEAD + "R1 IN OUT VSS rppd w=1u l=1u\n" + TAIL + ".end\nR2 a b 1\n", "after .end"),
    ("", "no .subckt"),
])
def test_garbled_structure_raises(text, why):
    with pytest.raises(NetlistError, match=why):
        prepare_text(text, "lna")


def test_missing_file_raises(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        prepare_file(tmp_path / "none.spice", "lna", tmp_path / "out.spice")


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("0.68p", 0.68e-12), ("1e-15", 1e-15), ("10K", 1e4), ("1meg", 1e6),
    ("3MEG", 3e6), ("5m", 5e-3), (".5", 0.5), ("-2", -2.0), ("1.5e3n", 1.5e-6)])
def test_parse_number(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "2uu", "2x", "1e", "nan", "inf", "1,5", "2 u"])
def test_parse_number_rejects(text):
    with pytest.raises(NetlistError):
        parse_number(text)


# ---- parallel kit devices fold into one instance with m

def test_parallel_devices_merge_into_m():
    text = HEAD + (
        "M1 X G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
        "R1 VDD OUT VSS rppd w=1u l=2u\n"
        "M2 X G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
        "M3 X G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=3\n"
        "M4 X G VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1\n"     # other width: kept
        "M5 G X VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n"       # other nodes: kept
        "M6 VSS G X VSS sg13_lv_nmos w=2u l=0.13u ng=1\n"       # drain/source swapped: kept
        "R2 VDD OUT VSS rppd w=1u l=2u\n"
        "C1 IN G cap_cmim w=20u l=20u\nC2 IN G cap_cmim w=20u l=20u\n") + TAIL
    out = prepare_text(text, "lna")
    body = lines_of(out.text)[1:-1]
    assert body == [
        "XM1 X G VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=5",
        "XR1 VDD OUT VSS rppd w=1e-06 l=2e-06 m=2",
        "XM4 X G VSS VSS sg13_lv_nmos w=2.5e-06 l=1.3e-07 ng=1",
        "XM5 G X VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1",
        "XM6 VSS G X VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1",
        "XC1 IN G cap_cmim w=2e-05 l=2e-05 m=2"]
    assert out.merged == 4
    assert out.devices == {"sg13_lv_nmos": 6, "rppd": 2, "cap_cmim": 2}   # counted as read
    kept = prepare_text(text, "lna", merge_parallel=False)
    assert kept.merged == 0 and len(lines_of(kept.text)) == 12
