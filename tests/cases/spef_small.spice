* Test input of logic/spef_caps.py: a netlist as Yosys write_spice writes it (a port bit a[1] as
* a.1, an internal escaped wptr_nx[3] as wptr_nx_3_)

.SUBCKT small clk a.1 a.0 y.0 VPWR VGND
X0 y.0 clk n1 VPWR VPWR VGND sg13g2_dfrbpq_1
X1 n1 a.1 a.0 VPWR VGND sg13g2_nand2_1
X2 wptr_nx_3_ a.0 VPWR VGND sg13g2_inv_1
.ENDS small
