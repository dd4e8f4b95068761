#!/usr/bin/env python3
"""Render a drawn cell's GDS to a PNG for the datasheet."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('gds')
    parser.add_argument('png')
    parser.add_argument('--cell', help='top cell (default: the GDS top cell)')
    parser.add_argument('--width', type=int, default=1200, help='pixels')
    parser.add_argument('--lyp', default=os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                                                      'sky130A/libs.tech/klayout/tech/sky130A.lyp'))
    parser.add_argument('--hide', default='', help='layers to leave out, as "64/20,122/16"')
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    index = view.load_layout(args.gds, False)
    if os.path.exists(args.lyp):
        view.load_layer_props(args.lyp)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell) if args.cell else layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    # Empty layers and those asked for stay hidden
    hidden = {tuple(int(n) for n in pair.split('/')) for pair in args.hide.split(',') if pair}
    used = {(info.layer, info.datatype) for li, info in zip(layout.layer_indexes(), layout.layer_infos())
            if not top.bbox_per_layer(li).empty()}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in used and key not in hidden
        view.set_layer_properties(it, props)
        it.next()

    box = top.dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.03))
    view.save_image(args.png, args.width, height)
    print(f'wrote {args.png}: {top.name}, {box.width():.2f} x {box.height():.2f} um')


if __name__ == '__main__':
    main()
