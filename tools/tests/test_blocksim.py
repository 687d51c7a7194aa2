"""Short tests of tools/blocksim.py: the corner header, absolute includes and parameter overrides."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import blocksim  # noqa: E402

TOOL = os.path.join(HERE, "..", "blocksim.py")


def test_header_includes_and_params_in_place(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include ../cells/x.sp\n.param w=1u\nR1 a 0 1k\n.end\n")
    text = blocksim.localised(str(deck), "* HEAD", ["w=2u", "l=3u"]).splitlines()
    assert text[:2] == ["title", "* HEAD"]
    assert text[2] == f".include {os.path.normpath(str(tmp_path / '..' / 'cells' / 'x.sp'))}"
    # the overrides come after the deck's own .param (the last definition wins) and before .end
    assert text.index(".param w=2u") > text.index(".param w=1u")
    assert text[-3:] == [".param w=2u", ".param l=3u", ".end"]


def test_bad_param_and_missing_deck_fail(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.end\n")
    out = subprocess.run([sys.executable, TOOL, "typical", str(deck), "--param", "w 2u"], capture_output=True, text=True)
    assert out.returncode == 2 and "NAME=VALUE" in out.stderr
    out = subprocess.run([sys.executable, TOOL, "typical", str(tmp_path / "none.sp")], capture_output=True, text=True)
    assert out.returncode == 2


def test_corner_from_another_table(tmp_path):
    table = tmp_path / "crossed.toml"
    table.write_text('[[corner]]\nname = "sf_hot"\nprocess = "sf"\nvdd = 1.08\ntemp = 105\nres = "wcs"\n'
                     'params = {vref = 0.7}\n')
    corner = blocksim.kc.load_corners(str(table))[0]
    head = blocksim.header(corner)
    assert "mos_sf" in head and "res_wcs" in head and "cap_typ" in head
    assert ".temp 105.0" in head and ".param vdd=1.08 vref=0.7" in head
    # a corner that the table does not hold, and a table that is missing, both fail before ngspice
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.end\n")
    out = subprocess.run([sys.executable, TOOL, "typical", str(deck), "--corners", str(table)], capture_output=True, text=True)
    assert out.returncode == 2 and "sf_hot" in out.stderr
    out = subprocess.run([sys.executable, TOOL, "sf_hot", str(deck), "--corners", str(tmp_path / "none.toml")], capture_output=True, text=True)
    assert out.returncode != 0
