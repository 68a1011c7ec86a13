* ------------------------------------------------------------------
* mirror_garbled.spice  tail cut off in the middle of a card
* ------------------------------------------------------------------

.subckt prim_cm_tail IN OUT VCAS VDD

* reference mirror
XMR1  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMR2  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMR3  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1
XMR4  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1

XMR3  ref_x  IN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=
