import sys, os
import klayout.lay as lay
gds, png = sys.argv[1], sys.argv[2]
w = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
box = [float(v) for v in sys.argv[4].split(",")] if len(sys.argv) > 4 else None
v = lay.LayoutView()
v.load_layout(gds, True)
v.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
v.max_hier()
if box:
    import klayout.db as db
    v.zoom_box(db.DBox(*box))
else:
    v.zoom_fit()
v.set_config("background-color", "#ffffff")
v.save_image(png, w, int(w*0.75))
