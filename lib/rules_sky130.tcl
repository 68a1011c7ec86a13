# ------------------------------------------------------------------
# rules_sky130.tcl  sky130A layout rule table in um
# ------------------------------------------------------------------

# Values are the drc section of the Magic tech file sky130A.tech, in
# the form Magic checks them. Contact and via keys (mcon, via1, via2,
# via3, mimcc, licon) describe Magic's contact square, which already
# contains the via's own metal enclosure (via1 0.26 is via.1a 0.15 plus
# twice via.4a). Enclosures named *_enclosure are the extra margin
# Magic asks for around that square. The generator, array and square
# via sections are not tech file rules. They hold offsets of the kit
# generators and of the primitives, and the via size the layout scripts
# use. Further keys may be appended as single "dict set rules KEY VALUE"
# lines.

set rules [dict create]

# ------------------------------------------------------------------
# wells and diffusion
# ------------------------------------------------------------------
dict set rules nwell.width                 0.84
dict set rules nwell.space                 1.27
dict set rules nwell.nsd_enclosure         0.18
dict set rules nwell.ndiff_space           0.34
dict set rules nwell.psd_space             0.13
dict set rules diff.width                  0.15
dict set rules diff.space                  0.27
dict set rules diff.licon_enclosure        0.04
dict set rules diff.licon_enclosure_end    0.06
dict set rules tap.width                   0.15
dict set rules tap.area                    0.07011
dict set rules tap.licon_enclosure_end     0.12
dict set rules tap.butting_length          0.29
dict set rules tap.ndiff_space             0.125

# ------------------------------------------------------------------
# poly and the xhrpoly resistor
# ------------------------------------------------------------------
dict set rules poly.width                  0.15
dict set rules poly.space                  0.21
dict set rules poly.gate_extension         0.13
dict set rules poly.diff_extension         0.25
dict set rules poly.diff_space             0.075
dict set rules xhrpoly.width               0.35
dict set rules xhrpoly.space               0.21
dict set rules xhrpoly.poly_space          0.48
dict set rules xhrpoly.diff_space          0.48
dict set rules xhrpoly.ndiff_space         0.525
dict set rules xhrpoly.contact_length      2.16
dict set rules xhrpoly.contact_width       0.35
dict set rules xhrpoly.widths              {0.35 0.69 1.41 2.85 5.73}

# ------------------------------------------------------------------
# licon and npc
# ------------------------------------------------------------------
dict set rules licon.size                  0.17
dict set rules licon.space                 0.17
dict set rules licon.poly_enclosure        0.05
dict set rules licon.poly_enclosure_end    0.08
dict set rules licon.diff_space            0.19
dict set rules licon.pdiff_space           0.235
dict set rules licon.gate_space            0.055
dict set rules npc.licon_enclosure         0.10

# ------------------------------------------------------------------
# local interconnect
# ------------------------------------------------------------------
dict set rules li1.width                   0.17
dict set rules li1.space                   0.17
dict set rules li1.area                    0.0561
dict set rules li1.licon_enclosure_end     0.08
dict set rules mcon.size                   0.17
dict set rules mcon.space                  0.19

# ------------------------------------------------------------------
# metal1 to metal4 and vias
# ------------------------------------------------------------------
dict set rules met1.width                  0.14
dict set rules met1.space                  0.14
dict set rules met1.wide_space             0.28
dict set rules met1.area                   0.083
dict set rules met1.mcon_enclosure         0.03
dict set rules met1.mcon_enclosure_end     0.06
dict set rules via1.size                   0.26
dict set rules via1.space                  0.06
dict set rules via1.met1_enclosure_end     0.03
dict set rules via1.met2_enclosure_end     0.03
dict set rules met2.width                  0.14
dict set rules met2.space                  0.14
dict set rules met2.area                   0.0676
dict set rules via2.size                   0.28
dict set rules via2.space                  0.12
dict set rules via2.met2_enclosure_end     0.045
dict set rules via2.met3_enclosure         0.025
dict set rules met3.width                  0.30
dict set rules met3.space                  0.30
dict set rules met3.wide_space             0.40
dict set rules met3.area                   0.24
dict set rules via3.size                   0.32
dict set rules via3.space                  0.08
dict set rules via3.met3_enclosure_end     0.03
dict set rules via3.met4_enclosure         0.005
dict set rules met4.width                  0.30
dict set rules met4.space                  0.30
dict set rules met4.wide_space             0.40
dict set rules met4.area                   0.24
dict set rules wide.threshold              3.005

# ------------------------------------------------------------------
# MiM capacitor (capm on met3)
# ------------------------------------------------------------------
dict set rules capm.width                  1.00
dict set rules capm.space                  0.84
dict set rules capm.met3_enclosure         0.14
dict set rules capm.via3_space             0.08
dict set rules capm.via2_space             0.10
dict set rules capm.met3_space             1.34
dict set rules via3.capm_enclosure         0.08
dict set rules mimcc.size                  0.32
dict set rules mimcc.space                 0.08
dict set rules mimcc.met4_enclosure_end    0.005

# ------------------------------------------------------------------
# MOS generator geometry (sky130::mos_draw)
# ------------------------------------------------------------------
dict set rules grid                        0.005
dict set rules mosgen.gate_to_diffcont     0.145
dict set rules mosgen.nfet_gate_to_polycont 0.275
dict set rules mosgen.pfet_gate_to_polycont 0.32
dict set rules mosgen.min_effective_l      0.185
dict set rules mosgen.alternate_contact_l  0.26

# ------------------------------------------------------------------
# square vias of the layout scripts
# ------------------------------------------------------------------
dict set rules via2.square_size            0.40
dict set rules via2.square_margin          0.06
dict set rules via3.square_size            0.40
dict set rules via3.square_margin          0.06

# ------------------------------------------------------------------
# MiM generator geometry (sky130::cap_draw)
# ------------------------------------------------------------------
dict set rules mimgen.plate_inset          0.195
dict set rules mimgen.contact_inset        0.20
dict set rules mimgen.met3_overhang        0.20
dict set rules mimgen.met3_right           1.66
dict set rules mimgen.strip_x1             1.16
dict set rules mimgen.strip_x2             1.64
dict set rules mimgen.strip_overhang       0.14

# ------------------------------------------------------------------
# xhigh_po array geometry (resistor_array)
# ------------------------------------------------------------------
dict set rules resgen.ring_corner          0.31
dict set rules resgen.head_inset           0.05
dict set rules resgen.head_outer           0.03
dict set rules resgen.head_inner           0.025

# ------------------------------------------------------------------
# guard ring geometry (guard_ring)
# ------------------------------------------------------------------
dict set rules guardring.min_width         0.29
dict set rules guardring.width             0.40
dict set rules guardring.corner_gap        0.31

# ------------------------------------------------------------------
# cascode mirror rows (cascode_mirror_draw)
# ------------------------------------------------------------------

# The ring centre lines of the two rows are kept 0.48 um apart. The tap
# cuts of two generator rings do not line up, so the rings must not share
# a side, and at this gap the taps clear tap.3 while the n-wells overlap.
dict set rules mirror.row_gap              0.48

# ------------------------------------------------------------------
# common-centroid pair geometry (cc_pair)
# ------------------------------------------------------------------
dict set rules ccpair.min_w                0.50
dict set rules ccpair.track_gap            0.40
dict set rules ccpair.joiner_gap           0.30
dict set rules ccpair.joiner_space         0.28
dict set rules ccpair.stripe_inset         0.03
