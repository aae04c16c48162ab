#-----------------------------------------------------------------------------------------------
# test_layout.py   kit rules on the drawn leaves that the sign-off's KLayout deck does not check
#-----------------------------------------------------------------------------------------------
# nsd.5a and psd.5a (sky130, periphery rules): the n+ and p+ implants enclose every diffusion and
# tap that they cover by 0.125 um. signoff runs the kit's KLayout deck and Magic's full rules, and
# neither reports these. Each leaf is drawn afresh by its own script into a scratch folder and
# checked with KLayout's module: implant.enclosing_check(diffusion or tap under it, 0.125 um),
# Euclidian. A butted junction (n+ meeting p+ across one diffusion) would need an exemption; the
# leaves draw none, and the test asserts that too.
import pathlib
import subprocess
import sys

import klayout.db as db        # no skip: without the module the test fails
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["core_array", "cil_mirror", "out_branch", "out_filter", "pdown", "startup"]
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENC_NM = 125


def region(ly, top, layer):
    return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for leaf in LEAVES:
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{leaf}.py"), str(out / f"{leaf}.gds")],
                       check=True, cwd=ROOT, capture_output=True)
    return out


@pytest.mark.parametrize("leaf", LEAVES)
def test_implant_encloses_diffusion_and_tap(gds, leaf):
    ly = db.Layout()
    ly.read(str(gds / f"{leaf}.gds"))
    top = ly.top_cell()
    dt = (region(ly, top, DIFF) + region(ly, top, TAP)).merged()
    nsdm, psdm = region(ly, top, NSDM), region(ly, top, PSDM)
    assert (nsdm & psdm).is_empty(), f"{leaf}: n+ and p+ implants overlap"
    assert dt.interacting(nsdm).interacting(psdm).is_empty(), f"{leaf}: a butted junction"
    faults = {}
    for rule, imp in (("nsd.5a", nsdm), ("psd.5a", psdm)):
        ep = imp.enclosing_check(dt & imp, ENC_NM, False, db.Metrics.Euclidian)
        at = [(round(e.bbox().center().x * ly.dbu, 2), round(e.bbox().center().y * ly.dbu, 2))
              for e in ep.each()]
        if at:
            faults[rule] = at
    assert not faults, f"{leaf}: implant enclosure under 0.125 um: {faults}"
