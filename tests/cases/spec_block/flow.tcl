read_lef {sg13g2_tech.lef}
read_lef {lib/silink_tall.lef}
read_liberty {lib/silink_tall_typ_1p20V_25C.lib}
link_design tdc_block
read_sdc {./tdc_block.sdc}
set_propagated_clock [all_clocks]
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
estimate_parasitics -global_routing
