"""layout/extracted.py: selft put back on exactly the npn13G2 lines; disagreements and bad input fail."""
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402

SCH = (CASES / "extracted" / "schematic.spice").read_text()
EXT = (CASES / "extracted" / "magic.spice").read_text()


def test_known_answer_npn_lines_only():
    out = extracted.restore(SCH, EXT).splitlines()
    assert out[3] == "X1 A B A VSS npn13g2 nx=1 selft=0"
    assert out[4] == "XQ1 A B VSS VSS npn13g2 nx=1 selft=0"
    assert out[2].endswith("w=1u l=1u")            # the MOS line is untouched
    assert out[5] == "C0 A B 0.5f"
    assert sum("selft" in l for l in out) == 2


def test_value_is_the_schematics():
    sch = SCH.replace("selft=0", "selft=1")
    assert extracted.restore(sch, EXT).count("selft=1") == 2


def test_schematic_devices_that_disagree_fail():
    for sch in (SCH.replace("Nx=1 selft=0\nXQ2", "Nx=1 selft=1\nXQ2"),
                SCH.replace("XQ2 A B A VSS npn13G2 Nx=1 selft=0", "XQ2 A B A VSS npn13G2 Nx=1")):
        with pytest.raises(ValueError):
            extracted.restore(sch, EXT)


def test_count_mismatch_and_repeat_fail():
    with pytest.raises(ValueError, match="1 npn13G2 devices, the schematic 2"):
        extracted.restore(SCH, EXT.replace("X1 A B A VSS npn13g2 nx=1\n", ""))
    with pytest.raises(ValueError, match="already sets selft"):
        extracted.restore(SCH, extracted.restore(SCH, EXT))


def test_command_line_bad_input_fails(tmp_path):
    script = ROOT / "layout" / "extracted.py"
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\x89PNG\r\n\x1a\n\x00\xff")
    for args in ([str(tmp_path / "missing.spice"), str(CASES / "extracted" / "magic.spice")],
                 [str(CASES / "extracted" / "schematic.spice"), str(garbled)]):
        r = subprocess.run([sys.executable, str(script), *args, str(tmp_path / "out.spice")],
                           capture_output=True, text=True)
        assert r.returncode != 0 and r.stdout.startswith("error:")
        assert not (tmp_path / "out.spice").exists()
    r = subprocess.run([sys.executable, str(script), str(CASES / "extracted" / "schematic.spice"),
                        str(CASES / "extracted" / "magic.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 0 and (tmp_path / "out.spice").read_text().count("selft=0") == 2


def test_drawn_dummies_get_selft_and_are_not_counted():
    # a dummy (collector, base and emitter on VSS) drawn but not in the schematic, which LVS drops
    ext = EXT.replace("C0 A B 0.5f", "X2 VSS VSS VSS VSS npn13g2 nx=1\nC0 A B 0.5f")
    out = extracted.restore(SCH, ext).splitlines()
    assert "X2 VSS VSS VSS VSS npn13g2 nx=1 selft=0" in out
    assert sum("selft=0" in l for l in out) == 3
    # a dummy does not stand in for a missing device
    with pytest.raises(ValueError, match="1 npn13G2 devices, the schematic 2"):
        extracted.restore(SCH, ext.replace("X1 A B A VSS npn13g2 nx=1\n", ""))
