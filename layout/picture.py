import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    view.save_image(target, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main()
