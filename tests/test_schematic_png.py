# =============================================================================
# test_schematic_png.py  cropping of xschem SVG pictures into parts
# =============================================================================

import sys
import xml.etree.ElementTree as ET
from argparse import Namespace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import schematic_png  # noqa: E402

# Schematic x maps to SVG x as 0.25 x + 10
SCHEMATIC = """v {xschem version=3.4.7 file_version=1.2}
T {Bias} 0 -100 0 0 0.3 0.3 {}
T {Switches} 1000 -100 0 0 0.3 0.3 {}
"""

SVG = """<svg xmlns="http://www.w3.org/2000/svg" width="1000" height="700" version="1.1">
<style type="text/css">
text {font-family: Sans-Serif;}
</style>
<rect class="l0" x="0" y="0" width="1000" height="700"/>
<path class="l4" d="M10 20L300 20"/>
<path class="l4" d="M100 60L140 60L140 80"/>
<circle class="l4" cx="250" cy="90" r="2" style="fill:none;" />
<text fill="#222222"  xml:space="preserve" font-size="4" transform="translate(10, 40)" >Bias</text>
<text fill="#222222"  xml:space="preserve" font-size="4" transform="translate(260, 40)" >Switches</text>
</svg>
"""


def crop(tmp_path, cuts, parts):
    (tmp_path / "cell.sch").write_text(SCHEMATIC)
    (tmp_path / "cell.svg").write_text(SVG)
    outs = [str(tmp_path / f"cell_{part}.svg") for part in range(1, parts + 1)]
    schematic_png.crop(Namespace(svg=str(tmp_path / "cell.svg"), schematic=str(tmp_path / "cell.sch"), out=outs,
                                 cut=cuts, scale=2.0))
    return [ET.parse(out).getroot() for out in outs]


def view_box(root):
    return [float(value) for value in root.get("viewBox").split()]


def test_elements_go_whole_to_the_part_where_they_start(tmp_path):
    left, right = crop(tmp_path, [500], 2)
    assert [schematic_png.tag(element) for element in left] == ["style", "rect", "path", "path", "text"]
    assert [schematic_png.tag(element) for element in right] == ["style", "rect", "circle", "text"]

    # The wire that crosses the cut stays whole, and the title rule does not widen its part
    x, _, width, _ = view_box(left)
    margin = schematic_png.MARGIN * 0.25
    assert x == pytest.approx(10 - margin)
    assert x + width == pytest.approx(140 + margin)
    assert float(left.get("width")) == pytest.approx(width * 2.0 / 0.25, abs=1)


def test_part_count_must_match_the_cuts(tmp_path):
    with pytest.raises(schematic_png.PictureError, match="1 cuts make 2 parts"):
        crop(tmp_path, [500], 3)


def test_empty_part_fails(tmp_path):
    with pytest.raises(schematic_png.PictureError, match="part 2 .* is empty"):
        crop(tmp_path, [500, 600], 3)


def test_schematic_without_shared_texts_fails(tmp_path):
    (tmp_path / "cell.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    (tmp_path / "cell.svg").write_text(SVG)
    with pytest.raises(schematic_png.PictureError, match="fewer than two texts"):
        schematic_png.crop(Namespace(svg=str(tmp_path / "cell.svg"), schematic=str(tmp_path / "cell.sch"),
                                     out=[str(tmp_path / "out.svg")], cut=[], scale=2.0))
