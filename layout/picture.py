import pya

# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 800)
