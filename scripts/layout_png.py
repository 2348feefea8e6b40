# ----------------------------------------------------------------------------
# layout_png.py
# GDS to PNG in the kit's layer colours
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

from gds import top_cell

WIDTH = 800
MAX_HEIGHT = 1600
MAX_BYTES = 200_000


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        sys.exit(f"error: no layer properties at {path}")
    return path


def render(source, target):
    view = lay.LayoutView()
    try:
        index = view.load_layout(source, True)
    except RuntimeError as problem:
        sys.exit(f"error: cannot read {source}: {problem}")
    layout = view.cellview(index).layout()
    top = top_cell(layout, source)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"error: {source} draws nothing")

    # Layer colours and stipples from the kit, every level of hierarchy shown
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # The border keeps edge shapes off the frame
    height = min(MAX_HEIGHT, max(1, round(WIDTH * box.height() / box.width())))
    frame = box.enlarged(box.width() * 0.02, box.height() * 0.02)
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, frame, False)

    size = os.path.getsize(target)
    if size > MAX_BYTES:
        os.remove(target)
        sys.exit(f"error: {target} is {size} bytes, above {MAX_BYTES}")
    print(f"{target}: {WIDTH} x {height} px, {size} bytes")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: $PYTHON_EXE scripts/layout_png.py IN.gds OUT.png")
    source, target = arguments
    if not os.path.isfile(source):
        sys.exit(f"error: cannot read {source}")
    render(source, target)


if __name__ == "__main__":
    main(sys.argv[1:])
