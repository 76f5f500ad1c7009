# ---------------------------------------------------------------------------------------------
# plan.tcl: floorplan numbers and kit readings of rca8_kit
# ---------------------------------------------------------------------------------------------
# Core at half utilisation, square, with one row above and below it and ten CoreSite widths
# beside it for the supply straps
set core_utilisation 0.5
set core_aspect_ratio 1
set margin_rows 1
set margin_sites 10

# Metal2 strap centres from the core's side, in CoreSite widths, VSS outermost
set strap_outer_sites 7.5
set strap_inner_sites 5

# Copies of the kit platform's PLACE_DENSITY, FILL_CELLS, MIN_ROUTING_LAYER and
# MAX_ROUTING_LAYER ($FLOW_HOME/platforms/ihp-sg13g2/config.mk)
set place_density 0.65
set fill_cells {sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8}
set routing_layers Metal2-Metal5

# Size of CoreSite in um, from the kit's cell LEF
proc site_size {} {
  foreach library [[ord::get_db] getLibs] {
    set site [$library findSite CoreSite]
    if { $site != "NULL" } {
      return [list [ord::dbu_to_microns [$site getWidth]] [ord::dbu_to_microns [$site getHeight]]]
    }
  }
  error "no CoreSite in the LEF read"
}

# Width of the cells' VDD rail in um: the sg13g2_inv_1 VDD shape as wide as the cell
proc rail_width {} {
  set master [[ord::get_db] findMaster sg13g2_inv_1]
  if { $master == "NULL" } {
    error "no sg13g2_inv_1 in the LEF read"
  }
  foreach pin [[$master findMTerm VDD] getMPins] {
    foreach box [$pin getGeometry] {
      if { [[$box getTechLayer] getName] == "Metal1" && [$box xMin] == 0 && [$box xMax] == [$master getWidth] } {
        return [ord::dbu_to_microns [$box getDY]]
      }
    }
  }
  error "sg13g2_inv_1 has no Metal1 VDD rail as wide as the cell"
}
