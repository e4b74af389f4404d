#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
LIMIT = 200_000


def main(gds=ROOT / "build" / "gds" / "mult_core.gds", png=ROOT / "doc" / "mult_core_layout.png", size=1000):
    if not Path(gds).is_file():
        raise SystemExit(f"{gds}: no such file; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)

    # device marker and text layers only clutter a picture of the whole core
    hidden = {(63, 0), (51, 0), (52, 0), (40, 25)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()

    # shrink until the picture fits the size limit
    while True:
        height = size
        width = max(1, int(size * box.width() / box.height()))
        view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
        if Path(png).stat().st_size < LIMIT or size < 200:
            break
        size = int(size * 0.8)
    print(f"{Path(png).relative_to(ROOT)}: {width} x {height} px, {Path(png).stat().st_size // 1000} kB")


if __name__ == "__main__":
    main(*sys.argv[1:2])
