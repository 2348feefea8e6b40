# ----------------------------------------------------------------------------
# schematic_png.py
# xschem sheet to PNG through SVG
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile

PIXELS_PER_UNIT = 1.1
MAX_WIDTH = 6000
MARGIN = 12
PRINT_MARGIN = 400
COLOURS = 32

# Every rppd shows its value as the kit's expr_eng() formula, which this
# xschem prints unevaluated, so the formula is worked out here and set as the
# shown value. The netlist never uses that attribute.
TCL = r"""
proc engineering {value} {
    foreach {scale suffix} {1e6 M 1e3 k 1 {}} {
        if {abs($value) >= $scale} { return "[format %.3g [expr {$value / $scale}]]$suffix" }
    }
    return [format %.3g $value]
}

foreach {name symbol type} [xschem instance_list] {
    set template [xschem getprop symbol $symbol template]
    if {![regexp {value=\\?"expr_eng\((.*)\)\\?"} $template -> formula]} continue
    if {[xschem getprop instance $name value] ne {}} continue
    foreach key {w l b m} {
        regsub -all "@$key\\M" $formula [xschem getprop instance $name $key] formula
    }
    xschem setprop instance $name value [engineering [expr $formula]] fast
}

xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set x1 [expr {$x1 - @MARGIN@}]
set y1 [expr {$y1 - @MARGIN@}]
set x2 [expr {$x2 + @MARGIN@}]
set y2 [expr {$y2 + @MARGIN@}]
xschem print svg {@SVG@} [expr {int($x2 - $x1)}] [expr {int($y2 - $y1)}] $x1 $y1 $x2 $y2
xschem exit closewindow force
"""


def fail(message):
    sys.exit(f"error: {message}")


def run(command, **options):
    try:
        return subprocess.run(command, timeout=120, **options)
    except (OSError, subprocess.TimeoutExpired) as problem:
        fail(f"{command[0]} did not finish: {problem}")


# Texts are taken as 0.6 em a character, which DejaVu Sans does not exceed
def content_box(svg):
    xs, ys = [], []
    for path in re.findall(r'<path [^>]*d="([^"]+)"', svg):
        numbers = [float(n) for n in re.findall(r"-?[\d.]+(?:e-?\d+)?", re.sub(r"A[^ML]*", "", path))]
        xs += numbers[0::2]
        ys += numbers[1::2]
    for cx, cy, r in re.findall(r'<circle [^>]*cx="([^"]+)" cy="([^"]+)" r="([^"]+)"', svg):
        xs += [float(cx) - float(r), float(cx) + float(r)]
        ys += [float(cy) - float(r), float(cy) + float(r)]
    for size, x, y, text in re.findall(
            r'<text [^>]*font-size="([^"]+)" transform="translate\(([^,]+), ([^)]+)\)"[^>]*>([^<]*)</text>', svg):
        size, x, y = float(size), float(x), float(y)
        xs += [x, x + 0.6 * size * len(text)]
        ys += [y - size, y + 0.3 * size]
    if not xs:
        return None
    return min(xs), min(ys), max(xs), max(ys)


def crop(svg):
    box = content_box(svg)
    if box is None:
        fail("xschem drew nothing")
    x1, y1, x2, y2 = box[0] - MARGIN, box[1] - MARGIN, box[2] + MARGIN, box[3] + MARGIN
    width, height = x2 - x1, y2 - y1
    header = (f'<svg xmlns="http://www.w3.org/2000/svg" xmlns:xlink="http://www.w3.org/1999/xlink" '
              f'width="{width:.0f}" height="{height:.0f}" viewBox="{x1:.1f} {y1:.1f} {width:.1f} {height:.1f}" '
              f'version="1.1">')
    svg = re.sub(r"<svg [^>]*>", header, svg, count=1)

    # The background rectangle covers the whole print area
    svg = re.sub(r'<rect class="l0" x="0" y="0"[^>]*/>', "", svg, count=1)
    return svg, width


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: schematic_png.py SHEET.sch OUT.png")
    sheet, target = sys.argv[1:]
    if not os.path.isfile(sheet):
        fail(f"no sheet {sheet}")
    for tool in ("xschem", "rsvg-convert", "pngquant"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed (make setup installs rsvg-convert and pngquant)")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rcfile):
        fail(f"no xschemrc at {rcfile}")

    # xschem exits 1 and draws nothing when HOME has no .xschem folder.
    home = os.environ.get("HOME") or tempfile.mkdtemp()
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)

    with tempfile.TemporaryDirectory() as scratch:
        svg_path = os.path.join(scratch, "sheet.svg")
        script = os.path.join(scratch, "print.tcl")
        with open(script, "w") as handle:
            handle.write(TCL.replace("@MARGIN@", str(PRINT_MARGIN)).replace("@SVG@", svg_path))
        command = ["xschem", "-q", "-x", "--rcfile", rcfile,
                   "--tcl", "set undo_type memory; set dark_colorscheme 0",
                   "--script", script, os.path.abspath(sheet)]
        xschem = run(command, env=dict(os.environ, HOME=home), capture_output=True, text=True, cwd=scratch)
        if not os.path.isfile(svg_path) or os.path.getsize(svg_path) == 0:
            fail(f"xschem wrote no SVG for {sheet} (exit {xschem.returncode}): {xschem.stderr.strip()[-400:]}")
        with open(svg_path) as handle:
            svg, width = crop(handle.read())
        cropped = os.path.join(scratch, "cropped.svg")
        with open(cropped, "w") as handle:
            handle.write(svg)

        # Full colour PNG, then a small palette to keep the file near 25 kB
        zoom = min(PIXELS_PER_UNIT, MAX_WIDTH / width)
        full = os.path.join(scratch, "full.png")
        converted = run(["rsvg-convert", "--zoom", f"{zoom:.3f}", "--background-color", "white",
                         "--format", "png", "--output", full, cropped])
        if converted.returncode != 0 or not os.path.isfile(full) or os.path.getsize(full) == 0:
            fail(f"rsvg-convert wrote no PNG for {sheet}")
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        if os.path.exists(target):
            os.remove(target)
        quantized = run(["pngquant", str(COLOURS), "--speed", "1", "--strip", "--force", "--output", target, full])
    if quantized.returncode != 0 or not os.path.isfile(target) or os.path.getsize(target) == 0:
        fail(f"pngquant wrote no {target}")
    print(f"{target}: {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
