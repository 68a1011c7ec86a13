* ------------------------------------------------------------------
* pair_cap_extracted.spice  wiring of the redrawn pairs, flat form
* ------------------------------------------------------------------
* Hand-written in the flat form of signoff extract. The capacitors are
* those that
*   signoff extract signoff/primitives.toml prim_cc_zcd prim_cc_quant
* gave for the redrawn pairs, summed over the pieces of each net and
* rounded to 0.1 aF. Each drain keeps one piece behind one of its
* extracted resistors. The devices are left out, and RDC gives the tail
* of the bench a path to VSS.
.subckt prim_cc_zcd GA GB DA DB S VSS
Rw0 DA DA__n0 209.6
Rw1 DB DB__n0 209.4
RDC S VSS 10k
Cw0 DA DB 0.2307f
Cw1 DA GA 0.2514f
Cw2 DA GB 0.0544f
Cw3 DA__n0 S 2.6560f
Cw4 DA VSS 0.0399f
Cw5 DB GA 0.0532f
Cw6 DB GB 0.2520f
Cw7 DB__n0 S 2.6615f
Cw8 DB VSS 0.0399f
Cw9 GA GB 3.5099f
Cw10 GA S 2.2173f
Cw11 GA VSS 1.6949f
Cw12 GB S 2.1809f
Cw13 GB VSS 1.6610f
Cw14 S VSS 4.6026f
.ends prim_cc_zcd

.subckt prim_cc_quant GA GB DA DB S VSS
Rw0 DA DA__n0 0.169
Rw1 DB DB__n0 0.507
RDC S VSS 10k
Cw0 DA DB 0.4173f
Cw1 DA GA 1.6414f
Cw2 DA GB 0.2981f
Cw3 DA__n0 S 8.1051f
Cw4 DB GA 0.2976f
Cw5 DB GB 1.6418f
Cw6 DB__n0 S 8.1046f
Cw7 GA GB 7.7466f
Cw8 GA S 7.4598f
Cw9 GA VSS 3.5803f
Cw10 GB S 7.4446f
Cw11 GB VSS 3.5590f
Cw12 S VSS 14.6560f
.ends prim_cc_quant
