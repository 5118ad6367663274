"""Finish the GDS that Magic writes, and draw its picture."""

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)


def add_resistor_layers(layout):
    # Magic leaves EXTBlock off rppd and rhigh, and nSD off rhigh; both follow the pSD of the body.
    psd = layout.layer(*PSD)
    for cell in layout.each_cell():
        kinds = [kind for kind in ("rhigh", "rppd") if cell.name.startswith(kind)]
        if not kinds:
            continue
        body = db.Region(cell.shapes(psd))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(body)
        if kinds[0] == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(body)
        print(f"finish: {cell.name} gets EXTBlock{' and nSD' if kinds[0] == 'rhigh' else ''}")

    # close the gaps between neighbouring segments, which are narrower than EXTB.b allows
    top = layout.top_cell()
    extblock = layout.layer(*EXTBLOCK)
    merged = db.Region(top.begin_shapes_rec(extblock)).merged()
    closed = merged.sized(200).sized(-200)
    for cell in layout.each_cell():
        cell.shapes(extblock).clear()
    top.shapes(extblock).insert(closed)


def picture(path, gds, width=800):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(path, width, height)
    print(f"finish: wrote {path} ({width} x {height})")


def main():
    source, target = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(source)
    add_resistor_layers(layout)
    layout.write(target)
    print(f"finish: wrote {target}")
    if len(sys.argv) > 3:
        picture(sys.argv[3], target)


if __name__ == "__main__":
    main()
