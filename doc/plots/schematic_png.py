import os
import pathlib
import re
import subprocess
import sys

WIDTH = 1200
HEIGHT = 860
SCALE = 2
WIRE = 3.0
DOT = 2.0


def export_svg(cell, path):
    rcfile = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/xschem/xschemrc"
    command = f"xschem print svg {path} {SCALE * WIDTH} {SCALE * HEIGHT}"
    subprocess.run(["xschem", "-x", "-q", "--rcfile", rcfile, "--preinit", "set dark_colorscheme 0",
                    "--tcl", "set undo_type memory", "--command", command, f"cells/{cell}.sch"], check=True)
    if not path.exists():
        sys.exit(f"xschem wrote no {path}")


def dashes(step, points, colour):
    bars = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        length = abs(x2 - x1) + abs(y2 - y1)
        for index in range(int(length / step / 2) + 1 if length else 0):
            start, end = 2 * index * step / length, min(1, (2 * index + 1) * step / length)
            ax, ay = x1 + (x2 - x1) * start, y1 + (y2 - y1) * start
            bx, by = x1 + (x2 - x1) * end, y1 + (y2 - y1) * end
            bars.append(f'<rect x="{min(ax, bx) - 1:g}" y="{min(ay, by) - 1:g}" width="{abs(bx - ax) + 2:g}" '
                        f'height="{abs(by - ay) + 2:g}" style="fill:{colour}"/>')
    return "".join(bars)


def flatten(svg):
    styles = dict(re.findall(r"\.(l\d+)\{([^}]*)\}", svg))
    wire_colour = re.search(r"stroke: (#[0-9a-f]+)", styles["l1"])[1]

    def element(match):
        tag = match[0]
        wire = re.fullmatch(r'<path class="l1" d="M([-0-9.]+) ([-0-9.]+)L([-0-9.]+) ([-0-9.]+)"/>', tag)
        if wire:
            x1, y1, x2, y2 = map(float, wire.groups())
            return (f'<rect x="{min(x1, x2) - WIRE / 2:g}" y="{min(y1, y2) - WIRE / 2:g}" '
                    f'width="{abs(x2 - x1) + WIRE:g}" height="{abs(y2 - y1) + WIRE:g}" style="fill:{wire_colour}"/>')
        dot = re.fullmatch(r'<circle class="l1" cx="([-0-9.]+)" cy="([-0-9.]+)" r="([0-9.]+)"/>', tag)
        if dot:
            return f'<circle cx="{dot[1]}" cy="{dot[2]}" r="{DOT * float(dot[3]):g}" style="fill:{wire_colour}"/>'
        dashed = re.search(r'stroke-dasharray="([0-9.]+),[0-9.]+".* d="M([-0-9. L]+)z?"', tag)
        if dashed:
            points = [tuple(map(float, point.split())) for point in dashed[2].split("L")]
            return dashes(float(dashed[1]), points + points[:1], "#888888")
        parts = []
        layer = re.search(r'class="(l\d+)"', tag)
        if layer:
            parts.append(" ".join(styles[layer[1]].split()))
        parts += re.findall(r'style="([^"]*)"', tag)
        tag = re.sub(r'\s(class|style)="[^"]*"', "", tag)
        if parts:
            tag = tag.replace(" ", f' style="{" ".join(parts)}" ', 1)
        return tag

    svg = re.sub(r"<(path|circle|rect|polygon|polyline|line)\b[^>]*>", element, svg)
    svg = re.sub(r"<style.*?</style>", "", svg, flags=re.S)
    return re.sub(r"rotate\(([-0-9.]+)\)", lambda match: f"rotate({-float(match[1]):g})", svg)


def main():
    cell = sys.argv[1]
    work = pathlib.Path("build/plots")
    work.mkdir(parents=True, exist_ok=True)
    svg = work / f"{cell}.svg"
    flat = work / f"{cell}.flat.svg"
    export_svg(cell, svg)

    # ImageMagick's own SVG renderer ignores stroke widths and style classes and turns
    # rotated text the other way, so the SVG is rewritten for it before drawing.
    flat.write_text(flatten(svg.read_text()))
    subprocess.run(["magick", "-font", "DejaVu-Sans", str(flat), "-background", "white", "-alpha", "remove",
                    "-resize", f"{WIDTH}x", "-depth", "8",
                    "-set", "comment", f"cells/{cell}.sch, drawn by doc/plots/schematic_png.py",
                    f"doc/plots/{cell}.png"], check=True)


if __name__ == "__main__":
    main()
