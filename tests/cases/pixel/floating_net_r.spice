* Test input (ours): a floating gate net split the way Magic's extresist writes it (fg, fg.n<k>,
* fg.t<k>), with sub-ohm straps like the extracted pixel's Cf plates; out has its R too.
* No element gives fg a DC path: its charge is conserved, so v(fg) follows out through the
* capacitive divider only. The pins are the pixel's, so the pixel bench's header takes it.
.subckt isfet_pixel vdd vss vref ibias phi1 phi1b fg out
R0 fg fg.n0 0.391546
R1 fg.n0 fg.t1 0.66602
R2 fg.n0 fg.t2 1.26459
R3 fg.t2 fg.t3 24.1005
R4 out out.t1 0.0534258
Cf1 fg.t1 out.t1 145f
Cf2 fg.t2 out.t1 145f
Cg1 fg.t3 vss 50f
Cg2 fg.n0 vdd 7f
.ends isfet_pixel
