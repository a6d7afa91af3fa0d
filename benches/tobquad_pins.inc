* SUPPLY AND PINS
* en and band through 1 kOhm with 50 ps edges, vtune through a loop filter's 10 kOhm
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_src 0 pwl(0 {en_start*vdd} {en_at} {en_start*vdd} {en_at+50p} {vdd} {off_at} {vdd}
+ {off_at+50p} 0 {off_at+off_for} 0 {off_at+off_for+50p} {vdd})
Ren en_src en 1k
Vband band_src 0 pwl(0 {band_level*vdd} {band_at} {band_level*vdd} {band_at+50p} {band_to*vdd})
Rband band_src band 1k
Vtune tune_src 0 {tune_level}
Ctune tune_src 0 100p
Rtune tune_src vtune 10k

* DUT
Xdut vdd 0 iref en band vtune lo0_p lo0_n lo90_p lo90_n lo180_p lo180_n lo270_p lo270_n
+ tobquad

* MIXER LOADS
* 60 fF cap_cmim per side
XL0p lo0_p 0 cap_cmim w=6.32u l=6.32u
XL0n lo0_n 0 cap_cmim w=6.32u l=6.32u
XL90p lo90_p 0 cap_cmim w=6.32u l=6.32u
XL90n lo90_n 0 cap_cmim w=6.32u l=6.32u
XL180p lo180_p 0 cap_cmim w=6.32u l=6.32u
XL180n lo180_n 0 cap_cmim w=6.32u l=6.32u
XL270p lo270_p 0 cap_cmim w=6.32u l=6.32u
XL270n lo270_n 0 cap_cmim w=6.32u l=6.32u
