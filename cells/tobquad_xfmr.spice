.subckt tobquad_xfmr p_p p_n p_ct s1_p s1_n s1_ct s2_p s2_n s2_ct
+ lp=1.2n ls1=0.75n ls2=0.2n khalf=0.5 kps1=0.8 kps2=0.7 ks1s2=0.65 qcoil=10 fq=5.25g

* p_p, s1_p and s2_p are the dotted ends. Series R gives Q = 10 at 5.25 GHz on
* every coil, end to end.

* PRIMARY, drain load
* 1.2 nH end to end, halves 0.4 nH with k 0.5
Lp1 p_p p_m1 {lp/(2*(1+khalf))}
Rp1 p_m1 p_ct {6.2831853*fq*lp/(2*qcoil)}
Lp2 p_ct p_m2 {lp/(2*(1+khalf))}
Rp2 p_m2 p_n {6.2831853*fq*lp/(2*qcoil)}

* SECONDARY 1, gate drive
* 0.75 nH, k 0.8 to the primary: open-circuit ratio 0.63 to the drains
Ls11 s1_p s1_m1 {ls1/(2*(1+khalf))}
Rs11 s1_m1 s1_ct {6.2831853*fq*ls1/(2*qcoil)}
Ls12 s1_ct s1_m2 {ls1/(2*(1+khalf))}
Rs12 s1_m2 s1_n {6.2831853*fq*ls1/(2*qcoil)}

* SECONDARY 2, source coupling to the other VCO
* 0.2 nH, k 0.7 to the primary, 0.65 to the gate winding: open-circuit ratio 0.29
Ls21 s2_p s2_m1 {ls2/(2*(1+khalf))}
Rs21 s2_m1 s2_ct {6.2831853*fq*ls2/(2*qcoil)}
Ls22 s2_ct s2_m2 {ls2/(2*(1+khalf))}
Rs22 s2_m2 s2_n {6.2831853*fq*ls2/(2*qcoil)}

* COUPLING
* Halves of one coil couple by khalf; coil X to coil Y by kXY on the same side
* and kXY*khalf across, which keeps the coupling matrix positive definite.
Kp Lp1 Lp2 {khalf}
Ks1 Ls11 Ls12 {khalf}
Ks2 Ls21 Ls22 {khalf}
Kps1a Lp1 Ls11 {kps1}
Kps1b Lp2 Ls12 {kps1}
Kps1c Lp1 Ls12 {kps1*khalf}
Kps1d Lp2 Ls11 {kps1*khalf}
Kps2a Lp1 Ls21 {kps2}
Kps2b Lp2 Ls22 {kps2}
Kps2c Lp1 Ls22 {kps2*khalf}
Kps2d Lp2 Ls21 {kps2*khalf}
Ks12a Ls11 Ls21 {ks1s2}
Ks12b Ls12 Ls22 {ks1s2}
Ks12c Ls11 Ls22 {ks1s2*khalf}
Ks12d Ls12 Ls21 {ks1s2*khalf}
.ends tobquad_xfmr
