# GDS edits for the current-table tests

import sys

import klayout.db as db


# narrow, widen or remove the top cell's boxes on one layer that hold a point
def main():
    source, target, action, layer, datatype, x, y = sys.argv[1:8]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    index = layout.find_layer(int(layer), int(datatype))
    point = db.Point(round(float(x) * 1000), round(float(y) * 1000))
    hits = [shape for shape in top.shapes(index).each() if shape.is_box() and shape.box.contains(point)]
    if not hits:
        sys.exit(f"edit_gds: no box on {layer}/{datatype} at ({x}, {y})")
    for shape in hits:
        box = shape.box
        if action == "narrow":
            # lower the top edge by 0.25 um, which leaves the point inside
            shape.box = db.Box(box.left, box.bottom, box.right, box.top - 250)
        elif action == "widen":
            # raise the top edge by 0.25 um
            shape.box = db.Box(box.left, box.bottom, box.right, box.top + 250)
        else:
            shape.delete()
        print(f"edit_gds: {action} {layer}/{datatype} box {box} at ({x}, {y})")
    layout.write(target)


if __name__ == "__main__":
    main()
