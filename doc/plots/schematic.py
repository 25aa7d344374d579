"""Draws doc/plots/sch_CELL.png from cells/CELL.sch with xschem in batch."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
WIDEST = 1200
MOST_SCALE = 1.2
MARGIN = 20

# half width and half height, in sheet units, of a placed symbol with its texts
DEVICE_REACH = (110, 45)
PIN_SYMBOLS = ("ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym")


def extent(text):
    # xschem without X knows no text widths, so its zoom_full would cut the texts off
    xs, ys = [], []
    for x1, y1, x2, y2 in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        xs += [float(x1), float(x2)]
        ys += [float(y1), float(y2)]
    for symbol, x, y, props in re.findall(r"^C \{(\S+)\} (\S+) (\S+) \d \d \{(.*?)\}", text, re.M | re.S):
        if symbol.endswith(PIN_SYMBOLS):
            label = re.search(r"lab=(\S+)", props)
            reach, height = 25 + 11 * len(label[1] if label else ""), 15
        else:
            reach, height = DEVICE_REACH
        xs += [float(x) - reach, float(x) + reach]
        ys += [float(y) - height, float(y) + height]
    for body, x, y, flip, size in re.findall(r"^T \{(.*?)\} (\S+) (\S+) \d (\d) (\S+) \S+", text, re.M | re.S):
        lines = body.split("\n")
        width = max(len(line) for line in lines) * float(size) * 32
        left = float(x) - width if flip == "1" else float(x)
        xs += [left, left + width]
        ys += [float(y), float(y) + len(lines) * float(size) * 54]
    if not xs:
        sys.exit("schematic: nothing drawn")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def inline_styles(svg):
    # ImageMagick's own SVG renderer stops with "vector graphics nested too deeply" after
    # about 500 elements that name a class, so each element gets its layer's style instead
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\s*\{([^}]*)\}", svg)}

    def element(match):
        tag = match[0]
        layer = re.search(r' class="(l\d+)"', tag)
        if not layer:
            return tag
        tag = tag.replace(layer[0], "")
        own = re.search(r' style="([^"]*)"', tag)
        if own:
            return tag.replace(own[0], f' style="{styles[layer[1]]} {own[1]}"')
        return tag.replace(" ", f' style="{styles[layer[1]]}" ', 1)

    svg = re.sub(r"<[a-z]+ [^>]*>", element, svg)
    return re.sub(r"<style.*?</style>", "", svg, flags=re.S)


def main(schematic, png):
    schematic, png = pathlib.Path(schematic).resolve(), pathlib.Path(png).resolve()
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    x1, y1, x2, y2 = extent(schematic.read_text())
    scale = min(MOST_SCALE, WIDEST / (x2 - x1))
    width, height = round((x2 - x1) * scale), round((y2 - y1) * scale)

    work = ROOT / "build/plots"
    work.mkdir(parents=True, exist_ok=True)
    (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)
    svg = work / f"{png.stem}.svg"
    svg.unlink(missing_ok=True)
    png.unlink(missing_ok=True)
    subprocess.run(["xschem", "-x", "-q", "--rcfile", str(rcfile),
                    "--tcl", "set undo_type memory; set dark_colorscheme 0",
                    "--command", f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}; exit",
                    str(schematic)], check=True, capture_output=True, cwd=work)
    if not svg.exists():
        sys.exit(f"schematic: xschem wrote no {svg}")

    flat = work / f"{png.stem}.flat.svg"
    flat.write_text(inline_styles(svg.read_text()))
    subprocess.run(["magick", "-font", "DejaVu-Sans", str(flat), "-trim", "+repage", "-bordercolor", "white",
                    "-border", "16", "-alpha", "off", "-depth", "8", str(png)], check=True)
    if not png.exists() or png.stat().st_size == 0:
        sys.exit(f"schematic: no {png} written")
    print(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
