# foxtdc slice template, sourced by the painter, the recorder and the view writers

namespace eval slice {
    variable grid 0.005

    # met1 routing pitch of the kit's technology LEF
    variable pitch 0.34
    variable height [expr {12 * 0.34}]
    variable site_width [expr {4 * 0.34}]
    variable bit_pitch [expr {32 * 0.34}]
    variable site foxtdc_slice

    # rails
    variable rail_width 0.48
    variable rail_li_width 0.34

    # met2 bus, offsets within each 4 P group
    variable bus_width 0.14
    variable vgnd_track [expr {1.5 * 0.34}]
    variable vpwr_track [expr {2.5 * 0.34}]
    variable stub_tracks [list [expr {0.5 * 0.34}] [expr {3.5 * 0.34}]]
    variable stub_width 0.14

    # stubs that the TDC column joins across its rows: tap Y meets flop D
    # across VGND, flop Q meets one-hot T across VPWR; H leaves the one-hot
    # slice on the column's bottom edge
    variable tap_flop_stub [expr {7 * 4 * 0.34 + 0.5 * 0.34}]
    variable flop_onehot_stub [expr {3 * 4 * 0.34 + 0.5 * 0.34}]
    variable onehot_out_stub [expr {5 * 4 * 0.34 + 0.5 * 0.34}]

    # bus via: met2 pad over a met1 tab, inside the slice
    variable pad_width 0.26
    variable pad_low 0.265
    variable pad_high 0.585

    # metal that does not reach an edge keeps its full spacing from it
    variable edge_spacing {li1 0.17 met1 0.14 met2 0.14}

    # wells and implants
    variable well_edge [expr {6 * 0.34}]
    variable well_over_top 0.31
    variable well_over_side 0.18
    variable implant_over_side 0.125
    variable tap_implant_half 0.255

    # tap strips, contacts at 0.34 + 0.68 k
    variable tap_half 0.13
    variable tap_contact_start 0.34
    variable tap_contact_step 0.68

    # devices
    variable min_width 0.42
    variable gate_length 0.15
    variable nfet_low 0.40
    variable nfet_high 1.67
    variable pfet_low 2.22
    variable pfet_high 3.68
}

proc slice::track {j} {
    variable pitch
    return [expr {($j + 0.5) * $pitch}]
}
