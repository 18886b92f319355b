# =============================================================================
# schematic_png.py  crops xschem SVG pictures into readable parts
# =============================================================================

import argparse
import bisect
import math
import re
import sys
import xml.etree.ElementTree as ET

SVG = "http://www.w3.org/2000/svg"
ET.register_namespace("", SVG)
ET.register_namespace("xlink", "http://www.w3.org/1999/xlink")

TEXT_LINE = re.compile(r"^T \{([^{}\\]*)\} (\S+) (\S+) 0 0 \S+ \S+ \{\}\s*$")
TRANSLATE = re.compile(r"translate\(\s*([-\d.eE+]+)[ ,]+([-\d.eE+]+)\s*\)")
PATH_TOKEN = re.compile(r"[MLAZmlaz]|[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# Glyph widths of DejaVu Sans in em, on the wide side
NARROW = set("ijlI.,:;'|!()[]{}/ ")
WIDE = set("mwMW")

MARGIN = 20          # schematic units around each part
FRAME = 0.5          # a rule longer than this share of the drawing is a frame


class PictureError(Exception):
    pass


def tag(element):
    return element.tag.rsplit("}", 1)[-1]


def text_width(text, size):
    return size * sum(0.35 if char in NARROW else 0.95 if char in WIDE else 0.75 if char.isupper() else 0.62
                      for char in text)


# -----------------------------------------------------------------------------
# Bounding boxes
# -----------------------------------------------------------------------------

def path_box(data):
    tokens = PATH_TOKEN.findall(data)
    xs, ys = [], []
    index, command = 0, None
    while index < len(tokens):
        if tokens[index].isalpha():
            command = tokens[index].upper()
            index += 1
            continue
        if command in ("M", "L"):
            xs.append(float(tokens[index]))
            ys.append(float(tokens[index + 1]))
            index += 2
        elif command == "A":
            radius = max(float(tokens[index]), float(tokens[index + 1]))
            large = tokens[index + 3] == "1"
            x, y = float(tokens[index + 5]), float(tokens[index + 6])
            # An arc stays within its sagitta of the chord
            half = math.hypot(x - xs[-1], y - ys[-1]) / 2
            depth = math.sqrt(max(radius ** 2 - half ** 2, 0))
            bulge = radius + depth if large else radius - depth
            xs += [x - bulge, x + bulge, xs[-1] - bulge, xs[-1] + bulge]
            ys += [y - bulge, y + bulge, ys[-1] - bulge, ys[-1] + bulge]
            index += 7
        else:
            raise PictureError(f"path command {command} in '{data[:40]}' is not read")
    if not xs:
        raise PictureError(f"path '{data[:40]}' has no points")
    return min(xs), min(ys), max(xs), max(ys)


def element_box(element):
    name = tag(element)
    if name == "path":
        return path_box(element.get("d", ""))
    if name == "circle":
        x, y, radius = (float(element.get(key)) for key in ("cx", "cy", "r"))
        return x - radius, y - radius, x + radius, y + radius
    if name == "rect":
        x, y, width, height = (float(element.get(key)) for key in ("x", "y", "width", "height"))
        return x, y, x + width, y + height
    if name == "text":
        if element.get("text-anchor") or "rotate" in element.get("transform", ""):
            raise PictureError(f"text '{element.text}' is anchored or turned, which is not read")
        found = TRANSLATE.search(element.get("transform", ""))
        if not found:
            raise PictureError(f"text '{element.text}' has no translate()")
        x, y = float(found.group(1)), float(found.group(2))
        size = float(element.get("font-size"))
        return x, y - 0.95 * size, x + text_width(element.text or "", size), y + 0.25 * size
    raise PictureError(f"element <{name}> is not read")


# -----------------------------------------------------------------------------
# Schematic to SVG coordinates
# -----------------------------------------------------------------------------

def schematic_map(svg_root, schematic):
    """SVG units per schematic unit and the offset of x, fitted on the plain texts found in both."""
    placed = {}
    for element in svg_root.iter(f"{{{SVG}}}text"):
        found = TRANSLATE.search(element.get("transform", ""))
        if found and element.text:
            placed.setdefault(element.text, []).append(float(found.group(1)))
    drawn = {}
    with open(schematic) as lines:
        for line in lines:
            found = TEXT_LINE.match(line)
            if found:
                drawn.setdefault(found.group(1), []).append(float(found.group(2)))
    pairs = [(drawn[text][0], placed[text][0]) for text in drawn
             if len(drawn[text]) == 1 and len(placed.get(text, [])) == 1]
    if len({x for x, _ in pairs}) < 2:
        raise PictureError(f"{schematic} and its SVG share fewer than two texts at different x")

    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_svg = sum(svg for _, svg in pairs) / count
    zoom = (sum((x - mean_x) * (svg - mean_svg) for x, svg in pairs)
            / sum((x - mean_x) ** 2 for x, _ in pairs))
    offset = mean_svg - zoom * mean_x
    worst = max(abs(zoom * x + offset - svg) for x, svg in pairs)
    if zoom <= 0 or worst > 0.5 * zoom:
        raise PictureError(f"the texts of {schematic} do not map linearly onto its SVG (worst {worst:.3g})")
    return zoom, offset


# -----------------------------------------------------------------------------
# Crop
# -----------------------------------------------------------------------------

def crop(options):
    tree = ET.parse(options.svg)
    root = tree.getroot()
    zoom, offset = schematic_map(root, options.schematic)
    if len(options.out) != len(options.cut) + 1:
        raise PictureError(f"{len(options.cut)} cuts make {len(options.cut) + 1} parts, "
                           f"and {len(options.out)} files are named")
    cuts = sorted(zoom * cut + offset for cut in options.cut)
    pixels = options.scale / zoom

    # Each element goes whole to the part in which it starts
    background = None
    drawn = []
    for element in list(root):
        if tag(element) == "style":
            continue
        if tag(element) == "rect" and background is None and element.get("x") == "0" and element.get("y") == "0":
            background = element
            continue
        drawn.append((element, element_box(element)))
    if not drawn:
        raise PictureError(f"{options.svg} has nothing drawn")
    left = min(box[0] for _, box in drawn)
    right = max(box[2] for _, box in drawn)
    parts = [[] for _ in options.out]
    for element, box in drawn:
        parts[bisect.bisect_right(cuts, box[0])].append((element, box))

    margin = MARGIN * zoom
    for number, (out, part) in enumerate(zip(options.out, parts)):
        if not part:
            raise PictureError(f"part {number + 1} of {options.svg} ({out}) is empty")
        # Title rules run across the whole drawing, so they are cut at the picture's edge
        sized = [box for _, box in part if box[3] > box[1] or box[2] - box[0] < FRAME * (right - left)]
        if not sized:
            raise PictureError(f"part {number + 1} of {options.svg} ({out}) holds only rules")
        x0 = min(box[0] for box in sized) - margin
        x1 = max(box[2] for box in sized) + margin
        y0 = min(box[1] for _, box in part) - margin
        y1 = max(box[3] for _, box in part) + margin

        kept = {id(element) for element, _ in part}
        picture = ET.Element(root.tag, dict(root.attrib))
        picture.attrib.update(width=f"{round((x1 - x0) * pixels)}", height=f"{round((y1 - y0) * pixels)}",
                              viewBox=f"{x0:.4f} {y0:.4f} {x1 - x0:.4f} {y1 - y0:.4f}")
        for element in root:
            if element is background:
                picture.append(ET.Element(element.tag, {"class": element.get("class"), "x": f"{x0:.4f}",
                                                        "y": f"{y0:.4f}", "width": f"{x1 - x0:.4f}",
                                                        "height": f"{y1 - y0:.4f}"}))
            elif tag(element) == "style" or id(element) in kept:
                picture.append(element)
        ET.ElementTree(picture).write(out, encoding="unicode")

        sizes = [float(element.get("font-size")) * pixels for element, _ in part if tag(element) == "text"]
        text = f"text {min(sizes):.1f} to {max(sizes):.1f} px" if sizes else "no text"
        print(f"schematic_png.py: {out} {picture.get('width')} x {picture.get('height')} px, {text}")


# -----------------------------------------------------------------------------
# Palette
# -----------------------------------------------------------------------------

def palette(options):
    from PIL import Image

    for name in options.png:
        with Image.open(name) as image:
            reduced = image.convert("RGB").quantize(colors=options.colors, method=Image.Quantize.MEDIANCUT,
                                                    dither=Image.Dither.NONE)
        reduced.save(name, optimize=True)
        print(f"schematic_png.py: {name} in {options.colors} colours")


def main():
    parser = argparse.ArgumentParser(description="Crop xschem SVG pictures into parts, or reduce PNGs to a palette.")
    commands = parser.add_subparsers(dest="command", required=True)
    cropping = commands.add_parser("crop", help="crop an xschem SVG into one SVG per part")
    cropping.add_argument("svg", help="SVG written by xschem --svg")
    cropping.add_argument("schematic", help="the .sch it was drawn from")
    cropping.add_argument("out", nargs="+", help="SVG of each part, from left to right")
    cropping.add_argument("--cut", type=float, action="append", default=[],
                          help="schematic x between two parts; an element goes to the part where it starts")
    cropping.add_argument("--scale", type=float, required=True, help="pixels per schematic unit")
    reducing = commands.add_parser("palette", help="rewrite PNGs with a palette")
    reducing.add_argument("png", nargs="+")
    reducing.add_argument("--colors", type=int, default=64)
    options = parser.parse_args()
    try:
        if options.command == "crop":
            crop(options)
        else:
            palette(options)
    except (PictureError, ET.ParseError, ImportError, OSError, TypeError, ValueError) as error:
        print(f"schematic_png.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
