* wurx_coil: lumped coil, L and Q stated at 2.44 GHz and 27 C.
* The series loss Rs = 2 pi f L / Q is a run of the kit's metal-5 resistor, so it follows the res
* corner (sheet and width) and metal's temperature coefficient (tc1 3.5e-3/K; ngspice takes it
* about TNOM = 27 C, since the kit's tref is not read): at 27 C and the nominal corner it gives the
* stated Q. Sizes are in um: the kit sets .option scale=1e-6. The 0.09 um is the kit's width bias
* at the nominal corner. Magic extracts no inductance: the coil stays a model.
.subckt wurx_coil a b L=2n Q=10
.param rs = {2*3.14159265*2.44e9*L/Q}
* squares of metal 5 at the nominal corner: rsh 0.0275 ohm/sq
.param wm = 20
.param lm = {rs/0.0275*(wm - 0.09)}
l1 a m {L}
r1 m b sky130_fd_pr__res_generic_m5 w={wm} l={lm}
.ends wurx_coil
