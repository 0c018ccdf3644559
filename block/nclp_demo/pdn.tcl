# ------------------------------------------------------------------
# pdn.tcl    Power grid of nclp_demo
# ------------------------------------------------------------------

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Core grid
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring    -grid {core} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
    -core_offsets {4.5} -connect_to_pads
add_pdn_stripe  -grid {core} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} \
    -followpins -extend_to_core_ring
add_pdn_stripe  -grid {core} -layer {TopMetal1} -width {2.2}  -pitch {37.8} -offset {13.6} \
    -extend_to_core_ring
add_pdn_stripe  -grid {core} -layer {TopMetal2} -width {2.2}  -pitch {37.8} -offset {13.6} \
    -extend_to_core_ring
add_pdn_connect -grid {core} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {core} -layers {TopMetal1 TopMetal2}

# Metal5 straps
# Horizontal straps under TopMetal1 give a macro's vertical Metal4 stripes a
# layer to land on. They are a grid of their own, because pdngen repairs the
# followpins against the next layer of their grid and can't when it runs
# parallel to them. The core grid doesn't see them, so each strap lies midway
# between two followpins: over a rail of the other net it would short that
# rail's via stack, and over one of its own net the TopVia1 cuts of the two
# grids overlap. The offset is to the first strap's centre from the core's
# lower edge, and pdngen trims each strap to its outermost TopMetal1 via.
define_pdn_grid -name {straps} -voltage_domains {CORE}
add_pdn_stripe  -grid {straps} -layer {Metal5} -width {2.2} -pitch {22.68} -offset {9.45} \
    -spacing {9.14}
add_pdn_connect -grid {straps} -layers {Metal5 TopMetal1}

cut_rows
