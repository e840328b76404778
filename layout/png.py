# klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG [-rd size=PIXELS]
import pya

size = int(globals().get("size", 400))
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
scale = size / max(extent.width(), extent.height())
view.save_image(png, round(extent.width() * scale), round(extent.height() * scale))
