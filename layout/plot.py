"""Document plot of a drawn cell"""
import json
import os
import sys

import klayout.db as db
import klayout.lay as lay

NOTE_LAYER = (255, 0)


def main(gds, png, height=900):
    # copy the drawing with the notes that the drawing script wrote beside it as text polygons
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    notes = os.path.splitext(gds)[0] + ".notes.json"
    if not os.path.isfile(notes):
        raise SystemExit(f"plot: no notes file {notes}; run make layout")
    layer = layout.layer(*NOTE_LAYER)
    writer = db.TextGenerator.default_generator()
    for text, x, y, size in json.load(open(notes)):
        region = writer.text(text, layout.dbu, size / writer.dheight())      # size: letter height in um
        top.shapes(layer).insert(region.moved(int(x / layout.dbu), int(y / layout.dbu)))
    annotated = png + ".gds"
    layout.write(annotated)

    view = lay.LayoutView()
    view.load_layout(annotated, True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if (props.source_layer, props.source_datatype) == NOTE_LAYER:
            props.fill_color = props.frame_color = 0xffffff
            props.dither_pattern = 0
            view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, int(height * box.width() / box.height()) + 40, height + 40)
    os.remove(annotated)
    print(f"plot: {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
