# Darter-Bank layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay


def fail(message):
    print(f"render_layout.py: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 4:
        fail("usage: render_layout.py GDS LYP OUTPUT.png")
    gds, lyp, output = argv[1:]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    allowed = os.path.join(root, "build", "plots") + os.sep
    target = os.path.abspath(output)
    if not target.startswith(allowed) or not target.endswith(".png"):
        fail(f"a picture is written only as a .png under {allowed}, not to {output}")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            fail(f"cannot read {path}")

    # show every level with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # draw at the array's aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 520
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image(target, width, round(width * box.height() / box.width()))
    name = view.cellview(0).layout().top_cell().name
    print(f"render_layout.py: {name} {box.width():.2f} x {box.height():.2f} um to {target}")


main(sys.argv)
