* models_global_garbled.spice  the nfet constant with a unit
.param
+ sw_mm_tox_hv = {5.800e-03*sw_tox_hv_nom} ;  116A gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2mV ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
