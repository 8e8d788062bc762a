# SKY130 design-rule values used by the Tarsel primitives, in um

namespace eval tarsel::rules {
    variable value
    variable name
    variable grid 0.005
}

# Each rule is kept once: key, value in um, and the rule name of the SkyWater SKY130 design rules.
foreach {key um rule} {
    poly_width              0.15    poly.1a
    pfetlvt_length          0.35    poly.1b
    poly_space              0.21    poly.2
    poly_diff_space         0.075   poly.4
    poly_tap_space          0.055   poly.5
    diff_endcap             0.25    poly.7
    poly_endcap             0.13    poly.8
    diff_width              0.15    difftap.1
    fet_width               0.42    difftap.2
    diff_space              0.27    difftap.3
    nwell_pdiff_enclosure   0.18    difftap.8
    ndiff_nwell_space       0.34    difftap.9
    nwell_ntap_enclosure    0.18    difftap.10
    ptap_nwell_space        0.13    difftap.11
    nwell_width             0.84    nwell.1
    nwell_space             1.27    nwell.2a
    licon_size              0.17    licon.1
    licon_space             0.17    licon.2
    diff_licon_enclosure    0.04    licon.5a
    diff_licon_end          0.06    licon.5c
    tap_licon_end           0.12    licon.7
    poly_licon_enclosure    0.05    licon.8
    poly_licon_end          0.08    licon.8a
    licon_gate_space        0.055   licon.11
    polycont_diff_space     0.19    licon.14
    polycont_pdiff_space    0.235   licon.9
    li_width                0.17    li.1
    li_space                0.17    li.3
    li_licon_end            0.08    li.5
    li_area                 0.0561  li.6
    mcon_size               0.17    ct.1
    mcon_space              0.19    ct.2
    met1_width              0.14    met1.1
    met1_space              0.14    met1.2
    met1_mcon_enclosure     0.03    met1.4
    met1_mcon_end           0.06    met1.5
    met1_area               0.083   met1.6
    via_size                0.15    via.1a
    met1_via_enclosure      0.055   via.4a
    met1_via_end            0.085   via.5a
    met2_via_enclosure      0.055   met2.4
    met2_via_end            0.085   met2.5
    polyres_width           0.35    poly.1a
    polyres_space           0.48    poly.9
    polyres_licon_length    2.0     licon.1c
    via2_size               0.2     via2.1a
    met2_via2_enclosure     0.04    via2.4
    met2_via2_end           0.085   via2.4a
    met3_via2_enclosure     0.065   met3.4
    met3_width              0.3     met3.1
    met3_space              0.3     met3.2
    met3_area               0.24    met3.6
    via3_size               0.2     via3.1
    met3_via3_enclosure     0.06    via3.4
    met3_via3_end           0.09    via3.5
    met4_via3_enclosure     0.065   met4.3
    met4_width              0.3     met4.1
    met4_space              0.3     met4.2
    met4_area               0.24    met4.4a
    capm_space              0.84    capm.2a
    bottom_plate_space      1.2     capm.2b
    met3_capm_enclosure     0.14    capm.3
    capm_via3_enclosure     0.14    capm.4
    capm_via3_space         0.14    capm.5
} {
    set tarsel::rules::value($key) $um
    set tarsel::rules::name($key) $rule
}

# Value of one rule, by key
proc tarsel::rules::get {key} {
    variable value
    if {![info exists value($key)]} {
        error "tarsel: no design rule called '$key'"
    }
    return $value($key)
}

# SkyWater rule name of one key, for messages
proc tarsel::rules::rule {key} {
    variable name
    return $name($key)
}

# Round up to the manufacturing grid
proc tarsel::rules::snap {um} {
    variable grid
    set steps [expr {ceil($um / $grid - 1e-6)}]
    return [format %.3f [expr {$steps * $grid}]]
}

# True when a length lies on the manufacturing grid
proc tarsel::rules::on_grid {um} {
    variable grid
    set steps [expr {$um / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}
