# Cell templates of both libraries, in um. Every paint script and the
# retargeter read this table through magic/limits.tcl.

namespace eval templates {
    variable table [dict create]

    # SOURCE TEMPLATE (rrsrc)
    # The HVTP strip across the VPWR edge continues the kit's HVTP band, so a
    # kit cell's band never meets another's at a lone corner across a row
    # boundary (hvtp.1, hvtp.2). It starts 0.38 um below the edge, so that
    # beside a kit cell at an outer VPWR edge, where the kit band (y 1.25 to
    # 2.72 um) stops, the two join along 0.38 um (design review R15). It
    # reaches past the edge as PSDM does.
    dict set table source {
        library       rrsrc
        height        2.72
        site          unithd
        site_width    0.46
        grid          0.005
        rail_met1     0.48
        rail_li1      0.17
        mcon_offset   0.23
        mcon_pitch    0.46
        nwell_bottom  1.305
        nwell_top     2.91
        nwell_overhang 0.19
        nsdm_bottom   -0.19
        nsdm_top      1.015
        psdm_bottom   1.355
        psdm_top      2.91
        gate_edge_min 0.37
        diff_edge_min 0.135
        ndiff_bottom_min 0.37
        pdiff_top_max 2.215
        hvtp_bottom   2.34
        hvtp_top      2.91
        hvtp_pfet_space 0.36
        tap_cell      rrsrc__tap_1
    }

    # TARGET TEMPLATE (rr12t)
    # Twelve tracks of 0.34 um. The retargeter moves the nFET band up by one
    # track and the pFET band by three, so every gap grows and each device
    # keeps its place against the tracks. The LVTN bands cross both rail
    # edges and merge with the mirrored row's; the 0.44 um between them keeps
    # lvtn.2 at its relaxed 0.40 um (design review R19). No kit cell abuts
    # this template and no device is hvt, so there is no HVTP. The well
    # overhangs each side edge by 0.215 um, so a lone one-site cell meets
    # nwell.1 at its relaxed 0.89 um. The li1 rails are 0.21 um wide, so they
    # enclose the 0.17 um rail mcons by the relaxed ct.4 of 0.02 um a side
    # (design review R23).
    dict set table target {
        library       rr12t
        height        4.08
        tracks        12
        track_pitch   0.34
        site          rr12t
        site_width    0.46
        grid          0.005
        rail_met1     0.48
        rail_li1      0.21
        mcon_offset   0.23
        mcon_pitch    0.46
        nwell_bottom  1.985
        nwell_top     4.27
        nwell_overhang 0.215
        pwell_top     1.695
        nsdm_bottom   -0.19
        nsdm_top      1.695
        psdm_bottom   2.035
        psdm_top      4.27
        lvtn_bottom   -0.19
        lvtn_nfet_top 1.595
        lvtn_pfet_bottom 2.035
        lvtn_top      4.27
        nfet_band_shift 0.34
        pfet_band_shift 1.02
        pin_x_offset  0.23
        pin_x_pitch   0.46
        pin_y_offset  0.17
        pin_y_pitch   0.34
        pin_landing   0.19
        tap_cell      rr12t__tap_1
    }
}
