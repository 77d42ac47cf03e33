* charge of the pfd and charge pump against phase offset near lock, and their net charge at zero offset
.param low={vcc-0.3}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlists/cml2cmos.spice
.include ../build/netlists/pfd.spice
.include ../build/netlists/charge_pump.spice
.include ../build/netlists/bias.spice

vsupply vdd 0 {vdd}
vcc_bench vcc 0 {vcc}
vforce_3 force_3 0 0.3
vforce_6 force_6 0 0.6
vforce_9 force_9 0 0.9

* edge-gate outputs: level-1 CML, 30 ps edges, 2 ns pulses every 4 ns, 250 Ohm into each converter
* cycles 0 and 1 under clear, cycle 2 whole, then from cycle 3 one ring offset per cycle
* (ps, ring late is positive): 0 2 -2 5 -5 10 -10 20 -20 50 -50 0
vref_p ref_src_p 0 pwl(0 {low}
+ 1n {low} 1.03n {vcc} 3n {vcc} 3.03n {low}
+ 5n {low} 5.03n {vcc} 7n {vcc} 7.03n {low}
+ 9n {low} 9.03n {vcc} 11n {vcc} 11.03n {low}
+ 13n {low} 13.03n {vcc} 15n {vcc} 15.03n {low}
+ 17n {low} 17.03n {vcc} 19n {vcc} 19.03n {low}
+ 21n {low} 21.03n {vcc} 23n {vcc} 23.03n {low}
+ 25n {low} 25.03n {vcc} 27n {vcc} 27.03n {low}
+ 29n {low} 29.03n {vcc} 31n {vcc} 31.03n {low}
+ 33n {low} 33.03n {vcc} 35n {vcc} 35.03n {low}
+ 37n {low} 37.03n {vcc} 39n {vcc} 39.03n {low}
+ 41n {low} 41.03n {vcc} 43n {vcc} 43.03n {low}
+ 45n {low} 45.03n {vcc} 47n {vcc} 47.03n {low}
+ 49n {low} 49.03n {vcc} 51n {vcc} 51.03n {low}
+ 53n {low} 53.03n {vcc} 55n {vcc} 55.03n {low}
+ 57n {low} 57.03n {vcc} 59n {vcc} 59.03n {low})
vref_n ref_src_n 0 pwl(0 {vcc}
+ 1n {vcc} 1.03n {low} 3n {low} 3.03n {vcc}
+ 5n {vcc} 5.03n {low} 7n {low} 7.03n {vcc}
+ 9n {vcc} 9.03n {low} 11n {low} 11.03n {vcc}
+ 13n {vcc} 13.03n {low} 15n {low} 15.03n {vcc}
+ 17n {vcc} 17.03n {low} 19n {low} 19.03n {vcc}
+ 21n {vcc} 21.03n {low} 23n {low} 23.03n {vcc}
+ 25n {vcc} 25.03n {low} 27n {low} 27.03n {vcc}
+ 29n {vcc} 29.03n {low} 31n {low} 31.03n {vcc}
+ 33n {vcc} 33.03n {low} 35n {low} 35.03n {vcc}
+ 37n {vcc} 37.03n {low} 39n {low} 39.03n {vcc}
+ 41n {vcc} 41.03n {low} 43n {low} 43.03n {vcc}
+ 45n {vcc} 45.03n {low} 47n {low} 47.03n {vcc}
+ 49n {vcc} 49.03n {low} 51n {low} 51.03n {vcc}
+ 53n {vcc} 53.03n {low} 55n {low} 55.03n {vcc}
+ 57n {vcc} 57.03n {low} 59n {low} 59.03n {vcc})
vring_p ring_src_p 0 pwl(0 {low}
+ 1n {low} 1.03n {vcc} 3n {vcc} 3.03n {low}
+ 5n {low} 5.03n {vcc} 7n {vcc} 7.03n {low}
+ 9n {low} 9.03n {vcc} 11n {vcc} 11.03n {low}
+ 13n {low} 13.03n {vcc} 15n {vcc} 15.03n {low}
+ 17.002n {low} 17.032n {vcc} 19.002n {vcc} 19.032n {low}
+ 20.998n {low} 21.028n {vcc} 22.998n {vcc} 23.028n {low}
+ 25.005n {low} 25.035n {vcc} 27.005n {vcc} 27.035n {low}
+ 28.995n {low} 29.025n {vcc} 30.995n {vcc} 31.025n {low}
+ 33.01n {low} 33.04n {vcc} 35.01n {vcc} 35.04n {low}
+ 36.99n {low} 37.02n {vcc} 38.99n {vcc} 39.02n {low}
+ 41.02n {low} 41.05n {vcc} 43.02n {vcc} 43.05n {low}
+ 44.98n {low} 45.01n {vcc} 46.98n {vcc} 47.01n {low}
+ 49.05n {low} 49.08n {vcc} 51.05n {vcc} 51.08n {low}
+ 52.95n {low} 52.98n {vcc} 54.95n {vcc} 54.98n {low}
+ 57n {low} 57.03n {vcc} 59n {vcc} 59.03n {low})
vring_n ring_src_n 0 pwl(0 {vcc}
+ 1n {vcc} 1.03n {low} 3n {low} 3.03n {vcc}
+ 5n {vcc} 5.03n {low} 7n {low} 7.03n {vcc}
+ 9n {vcc} 9.03n {low} 11n {low} 11.03n {vcc}
+ 13n {vcc} 13.03n {low} 15n {low} 15.03n {vcc}
+ 17.002n {vcc} 17.032n {low} 19.002n {low} 19.032n {vcc}
+ 20.998n {vcc} 21.028n {low} 22.998n {low} 23.028n {vcc}
+ 25.005n {vcc} 25.035n {low} 27.005n {low} 27.035n {vcc}
+ 28.995n {vcc} 29.025n {low} 30.995n {low} 31.025n {vcc}
+ 33.01n {vcc} 33.04n {low} 35.01n {low} 35.04n {vcc}
+ 36.99n {vcc} 37.02n {low} 38.99n {low} 39.02n {vcc}
+ 41.02n {vcc} 41.05n {low} 43.02n {low} 43.05n {vcc}
+ 44.98n {vcc} 45.01n {low} 46.98n {low} 47.01n {vcc}
+ 49.05n {vcc} 49.08n {low} 51.05n {low} 51.08n {vcc}
+ 52.95n {vcc} 52.98n {low} 54.95n {low} 54.98n {vcc}
+ 57n {vcc} 57.03n {low} 59n {low} 59.03n {vcc})

* restart clear through 1 kOhm, as the logic drives it
vclear clear_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)

* code 41: at 0.3, 0.6 and 0.9 V, two converters, the pfd and the pump into vctrl on 20 pF,
* with the charge sensed in vmeter
xbias_41_3 vbn_41_3 vlow_41_3 ipump_41_3 iv2i_41_3 vcc vdd 0 bias
xiv2i_41_3 iv2i_41_3 iv2i_41_3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_41_3 ref_src_p ref_p_41_3 250
rref_n_41_3 ref_src_n ref_n_41_3 250
xref_41_3 ref_p_41_3 ref_n_41_3 ref_41_3 vbn_41_3 vcc vdd 0 cml2cmos
rring_p_41_3 ring_src_p ring_p_41_3 250
rring_n_41_3 ring_src_n ring_n_41_3 250
xring_41_3 ring_p_41_3 ring_n_41_3 ring_41_3 vbn_41_3 vcc vdd 0 cml2cmos
rclear_41_3 clear_src clear_41_3 1k
xpfd_41_3 ref_41_3 ring_41_3 clear_41_3 up_41_3 upb_41_3 dn_41_3 dnb_41_3 early_41_3 late_41_3 vdd 0 pfd
xearly_41_3 early_41_3 0 cap_cmim w=2u l=2u
xlate_41_3 late_41_3 0 cap_cmim w=2u l=2u
rc0_41_3 c0_41_3 vdd 1k
rc1_41_3 c1_41_3 0 1k
rc2_41_3 c2_41_3 0 1k
rc3_41_3 c3_41_3 vdd 1k
rc4_41_3 c4_41_3 0 1k
rc5_41_3 c5_41_3 vdd 1k
rc6_41_3 c6_41_3 0 1k
rhold_41_3 hold_41_3 0 1k
rpre_en_41_3 pre_en_41_3 0 1k
rpreset_41_3 preset_41_3 force_3 10k
xpump_41_3 up_41_3 upb_41_3 dn_41_3 dnb_41_3 hold_41_3 pre_en_41_3 preset_41_3 c0_41_3 c1_41_3 c2_41_3 c3_41_3 c4_41_3 c5_41_3 c6_41_3 ipump_41_3 vctrl_41_3 vdd 0 charge_pump
vmeter_41_3 vctrl_41_3 cint_41_3 0
xcint_41_3 cint_41_3 0 cap_cmim w=115u l=115u m=1
rforce_41_3 force_3 cint_41_3 20k
xbias_41_6 vbn_41_6 vlow_41_6 ipump_41_6 iv2i_41_6 vcc vdd 0 bias
xiv2i_41_6 iv2i_41_6 iv2i_41_6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_41_6 ref_src_p ref_p_41_6 250
rref_n_41_6 ref_src_n ref_n_41_6 250
xref_41_6 ref_p_41_6 ref_n_41_6 ref_41_6 vbn_41_6 vcc vdd 0 cml2cmos
rring_p_41_6 ring_src_p ring_p_41_6 250
rring_n_41_6 ring_src_n ring_n_41_6 250
xring_41_6 ring_p_41_6 ring_n_41_6 ring_41_6 vbn_41_6 vcc vdd 0 cml2cmos
rclear_41_6 clear_src clear_41_6 1k
xpfd_41_6 ref_41_6 ring_41_6 clear_41_6 up_41_6 upb_41_6 dn_41_6 dnb_41_6 early_41_6 late_41_6 vdd 0 pfd
xearly_41_6 early_41_6 0 cap_cmim w=2u l=2u
xlate_41_6 late_41_6 0 cap_cmim w=2u l=2u
rc0_41_6 c0_41_6 vdd 1k
rc1_41_6 c1_41_6 0 1k
rc2_41_6 c2_41_6 0 1k
rc3_41_6 c3_41_6 vdd 1k
rc4_41_6 c4_41_6 0 1k
rc5_41_6 c5_41_6 vdd 1k
rc6_41_6 c6_41_6 0 1k
rhold_41_6 hold_41_6 0 1k
rpre_en_41_6 pre_en_41_6 0 1k
rpreset_41_6 preset_41_6 force_6 10k
xpump_41_6 up_41_6 upb_41_6 dn_41_6 dnb_41_6 hold_41_6 pre_en_41_6 preset_41_6 c0_41_6 c1_41_6 c2_41_6 c3_41_6 c4_41_6 c5_41_6 c6_41_6 ipump_41_6 vctrl_41_6 vdd 0 charge_pump
vmeter_41_6 vctrl_41_6 cint_41_6 0
xcint_41_6 cint_41_6 0 cap_cmim w=115u l=115u m=1
rforce_41_6 force_6 cint_41_6 20k
xbias_41_9 vbn_41_9 vlow_41_9 ipump_41_9 iv2i_41_9 vcc vdd 0 bias
xiv2i_41_9 iv2i_41_9 iv2i_41_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_41_9 ref_src_p ref_p_41_9 250
rref_n_41_9 ref_src_n ref_n_41_9 250
xref_41_9 ref_p_41_9 ref_n_41_9 ref_41_9 vbn_41_9 vcc vdd 0 cml2cmos
rring_p_41_9 ring_src_p ring_p_41_9 250
rring_n_41_9 ring_src_n ring_n_41_9 250
xring_41_9 ring_p_41_9 ring_n_41_9 ring_41_9 vbn_41_9 vcc vdd 0 cml2cmos
rclear_41_9 clear_src clear_41_9 1k
xpfd_41_9 ref_41_9 ring_41_9 clear_41_9 up_41_9 upb_41_9 dn_41_9 dnb_41_9 early_41_9 late_41_9 vdd 0 pfd
xearly_41_9 early_41_9 0 cap_cmim w=2u l=2u
xlate_41_9 late_41_9 0 cap_cmim w=2u l=2u
rc0_41_9 c0_41_9 vdd 1k
rc1_41_9 c1_41_9 0 1k
rc2_41_9 c2_41_9 0 1k
rc3_41_9 c3_41_9 vdd 1k
rc4_41_9 c4_41_9 0 1k
rc5_41_9 c5_41_9 vdd 1k
rc6_41_9 c6_41_9 0 1k
rhold_41_9 hold_41_9 0 1k
rpre_en_41_9 pre_en_41_9 0 1k
rpreset_41_9 preset_41_9 force_9 10k
xpump_41_9 up_41_9 upb_41_9 dn_41_9 dnb_41_9 hold_41_9 pre_en_41_9 preset_41_9 c0_41_9 c1_41_9 c2_41_9 c3_41_9 c4_41_9 c5_41_9 c6_41_9 ipump_41_9 vctrl_41_9 vdd 0 charge_pump
vmeter_41_9 vctrl_41_9 cint_41_9 0
xcint_41_9 cint_41_9 0 cap_cmim w=115u l=115u m=1
rforce_41_9 force_9 cint_41_9 20k
* static up and dn currents of code 41 at 0.6 V, each pump on a bias cell of its own
xbias_up_41 vbn_up_41 vlow_up_41 ipump_up_41 iv2i_up_41 vcc vdd 0 bias
xiv2i_up_41 iv2i_up_41 iv2i_up_41 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_41 vdd 0 0 vdd hold_41_6 pre_en_41_6 preset_41_6 c0_41_6 c1_41_6 c2_41_6 c3_41_6 c4_41_6 c5_41_6 c6_41_6 ipump_up_41 vstatic_up_41 vdd 0 charge_pump
vstatic_up_41 vstatic_up_41 force_6 0
xbias_dn_41 vbn_dn_41 vlow_dn_41 ipump_dn_41 iv2i_dn_41 vcc vdd 0 bias
xiv2i_dn_41 iv2i_dn_41 iv2i_dn_41 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_41 0 vdd vdd 0 hold_41_6 pre_en_41_6 preset_41_6 c0_41_6 c1_41_6 c2_41_6 c3_41_6 c4_41_6 c5_41_6 c6_41_6 ipump_dn_41 vstatic_dn_41 vdd 0 charge_pump
vstatic_dn_41 vstatic_dn_41 force_6 0

* code 73: at 0.3, 0.6 and 0.9 V, two converters, the pfd and the pump into vctrl on 20 pF,
* with the charge sensed in vmeter
xbias_73_3 vbn_73_3 vlow_73_3 ipump_73_3 iv2i_73_3 vcc vdd 0 bias
xiv2i_73_3 iv2i_73_3 iv2i_73_3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_73_3 ref_src_p ref_p_73_3 250
rref_n_73_3 ref_src_n ref_n_73_3 250
xref_73_3 ref_p_73_3 ref_n_73_3 ref_73_3 vbn_73_3 vcc vdd 0 cml2cmos
rring_p_73_3 ring_src_p ring_p_73_3 250
rring_n_73_3 ring_src_n ring_n_73_3 250
xring_73_3 ring_p_73_3 ring_n_73_3 ring_73_3 vbn_73_3 vcc vdd 0 cml2cmos
rclear_73_3 clear_src clear_73_3 1k
xpfd_73_3 ref_73_3 ring_73_3 clear_73_3 up_73_3 upb_73_3 dn_73_3 dnb_73_3 early_73_3 late_73_3 vdd 0 pfd
xearly_73_3 early_73_3 0 cap_cmim w=2u l=2u
xlate_73_3 late_73_3 0 cap_cmim w=2u l=2u
rc0_73_3 c0_73_3 vdd 1k
rc1_73_3 c1_73_3 0 1k
rc2_73_3 c2_73_3 0 1k
rc3_73_3 c3_73_3 vdd 1k
rc4_73_3 c4_73_3 0 1k
rc5_73_3 c5_73_3 0 1k
rc6_73_3 c6_73_3 vdd 1k
rhold_73_3 hold_73_3 0 1k
rpre_en_73_3 pre_en_73_3 0 1k
rpreset_73_3 preset_73_3 force_3 10k
xpump_73_3 up_73_3 upb_73_3 dn_73_3 dnb_73_3 hold_73_3 pre_en_73_3 preset_73_3 c0_73_3 c1_73_3 c2_73_3 c3_73_3 c4_73_3 c5_73_3 c6_73_3 ipump_73_3 vctrl_73_3 vdd 0 charge_pump
vmeter_73_3 vctrl_73_3 cint_73_3 0
xcint_73_3 cint_73_3 0 cap_cmim w=115u l=115u m=1
rforce_73_3 force_3 cint_73_3 20k
xbias_73_6 vbn_73_6 vlow_73_6 ipump_73_6 iv2i_73_6 vcc vdd 0 bias
xiv2i_73_6 iv2i_73_6 iv2i_73_6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_73_6 ref_src_p ref_p_73_6 250
rref_n_73_6 ref_src_n ref_n_73_6 250
xref_73_6 ref_p_73_6 ref_n_73_6 ref_73_6 vbn_73_6 vcc vdd 0 cml2cmos
rring_p_73_6 ring_src_p ring_p_73_6 250
rring_n_73_6 ring_src_n ring_n_73_6 250
xring_73_6 ring_p_73_6 ring_n_73_6 ring_73_6 vbn_73_6 vcc vdd 0 cml2cmos
rclear_73_6 clear_src clear_73_6 1k
xpfd_73_6 ref_73_6 ring_73_6 clear_73_6 up_73_6 upb_73_6 dn_73_6 dnb_73_6 early_73_6 late_73_6 vdd 0 pfd
xearly_73_6 early_73_6 0 cap_cmim w=2u l=2u
xlate_73_6 late_73_6 0 cap_cmim w=2u l=2u
rc0_73_6 c0_73_6 vdd 1k
rc1_73_6 c1_73_6 0 1k
rc2_73_6 c2_73_6 0 1k
rc3_73_6 c3_73_6 vdd 1k
rc4_73_6 c4_73_6 0 1k
rc5_73_6 c5_73_6 0 1k
rc6_73_6 c6_73_6 vdd 1k
rhold_73_6 hold_73_6 0 1k
rpre_en_73_6 pre_en_73_6 0 1k
rpreset_73_6 preset_73_6 force_6 10k
xpump_73_6 up_73_6 upb_73_6 dn_73_6 dnb_73_6 hold_73_6 pre_en_73_6 preset_73_6 c0_73_6 c1_73_6 c2_73_6 c3_73_6 c4_73_6 c5_73_6 c6_73_6 ipump_73_6 vctrl_73_6 vdd 0 charge_pump
vmeter_73_6 vctrl_73_6 cint_73_6 0
xcint_73_6 cint_73_6 0 cap_cmim w=115u l=115u m=1
rforce_73_6 force_6 cint_73_6 20k
xbias_73_9 vbn_73_9 vlow_73_9 ipump_73_9 iv2i_73_9 vcc vdd 0 bias
xiv2i_73_9 iv2i_73_9 iv2i_73_9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
rref_p_73_9 ref_src_p ref_p_73_9 250
rref_n_73_9 ref_src_n ref_n_73_9 250
xref_73_9 ref_p_73_9 ref_n_73_9 ref_73_9 vbn_73_9 vcc vdd 0 cml2cmos
rring_p_73_9 ring_src_p ring_p_73_9 250
rring_n_73_9 ring_src_n ring_n_73_9 250
xring_73_9 ring_p_73_9 ring_n_73_9 ring_73_9 vbn_73_9 vcc vdd 0 cml2cmos
rclear_73_9 clear_src clear_73_9 1k
xpfd_73_9 ref_73_9 ring_73_9 clear_73_9 up_73_9 upb_73_9 dn_73_9 dnb_73_9 early_73_9 late_73_9 vdd 0 pfd
xearly_73_9 early_73_9 0 cap_cmim w=2u l=2u
xlate_73_9 late_73_9 0 cap_cmim w=2u l=2u
rc0_73_9 c0_73_9 vdd 1k
rc1_73_9 c1_73_9 0 1k
rc2_73_9 c2_73_9 0 1k
rc3_73_9 c3_73_9 vdd 1k
rc4_73_9 c4_73_9 0 1k
rc5_73_9 c5_73_9 0 1k
rc6_73_9 c6_73_9 vdd 1k
rhold_73_9 hold_73_9 0 1k
rpre_en_73_9 pre_en_73_9 0 1k
rpreset_73_9 preset_73_9 force_9 10k
xpump_73_9 up_73_9 upb_73_9 dn_73_9 dnb_73_9 hold_73_9 pre_en_73_9 preset_73_9 c0_73_9 c1_73_9 c2_73_9 c3_73_9 c4_73_9 c5_73_9 c6_73_9 ipump_73_9 vctrl_73_9 vdd 0 charge_pump
vmeter_73_9 vctrl_73_9 cint_73_9 0
xcint_73_9 cint_73_9 0 cap_cmim w=115u l=115u m=1
rforce_73_9 force_9 cint_73_9 20k
* static up and dn currents of code 73 at 0.6 V, each pump on a bias cell of its own
xbias_up_73 vbn_up_73 vlow_up_73 ipump_up_73 iv2i_up_73 vcc vdd 0 bias
xiv2i_up_73 iv2i_up_73 iv2i_up_73 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_up_73 vdd 0 0 vdd hold_73_6 pre_en_73_6 preset_73_6 c0_73_6 c1_73_6 c2_73_6 c3_73_6 c4_73_6 c5_73_6 c6_73_6 ipump_up_73 vstatic_up_73 vdd 0 charge_pump
vstatic_up_73 vstatic_up_73 force_6 0
xbias_dn_73 vbn_dn_73 vlow_dn_73 ipump_dn_73 iv2i_dn_73 vcc vdd 0 bias
xiv2i_dn_73 iv2i_dn_73 iv2i_dn_73 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
xstatic_dn_73 0 vdd vdd 0 hold_73_6 pre_en_73_6 preset_73_6 c0_73_6 c1_73_6 c2_73_6 c3_73_6 c4_73_6 c5_73_6 c6_73_6 ipump_dn_73 vstatic_dn_73 vdd 0 charge_pump
vstatic_dn_73 vstatic_dn_73 force_6 0

.control
set num_threads=1
option method=trap reltol=1e-4

let tstop = 61n
let step = 0.5e-12
tran $&step $&tstop 0 5e-12
linearize v(vdd) i(vmeter_41_3) i(vmeter_41_6) i(vmeter_41_9) i(vmeter_73_3) i(vmeter_73_6) i(vmeter_73_9) v(up_41_3) v(up_41_6) v(up_41_9) v(up_73_3) v(up_73_6) v(up_73_9) v(dn_41_3) v(dn_41_6) v(dn_41_9) v(dn_73_3) v(dn_73_6) v(dn_73_9) i(vstatic_up_41) i(vstatic_dn_41) i(vstatic_up_73) i(vstatic_dn_73)
let points = length(time)
let finished = time[points - 1] ge 0.999 * tstop
let level = v(vdd)[0]

* offsets in the order of the ring source, zero first and last
let offsets = vector(12)
let offsets[0] = 0
let offsets[1] = 2
let offsets[2] = -2
let offsets[3] = 5
let offsets[4] = -5
let offsets[5] = 10
let offsets[6] = -10
let offsets[7] = 20
let offsets[8] = -20
let offsets[9] = 50
let offsets[10] = -50
let offsets[11] = 0
let cycles = length(offsets)

* every figure starts at a failing value and is written only from windows that measured
let gain_low = 0
let gain_high = 1000
let zero_worst = 1000
let drift_worst = 1000
let measured = 0
let gained = 0
foreach code 41 73
  let static_up = i(vstatic_up_$code)[0]
  let static_dn = -i(vstatic_dn_$code)[0]
  let icp = (static_up + static_dn) / 2
  let icp_ua = icp * 1e6
  let mismatch_pct = 100 * (static_up - static_dn) / icp
  echo "icp_ua_c$code = $&icp_ua"
  echo "static_mismatch_pct_c$code = $&mismatch_pct"

  foreach tag 3 6 9
    let charge = vector(cycles) * 0
    let fired = vector(cycles) * 0
    let cycle = 0
    while cycle < cycles
      let start = 1e-9 + (3 + cycle) * 4e-9 - 1.5e-9
      let window = (time gt start) * (time lt start + 4e-9)
      let charge[cycle] = mean(i(vmeter_{$code}_$tag) * window) * points * step
      let fired[cycle] = (vecmax(v(up_{$code}_$tag) * window) gt 0.5 * level) * (vecmax(v(dn_{$code}_$tag) * window) gt 0.5 * level)
      let cycle = cycle + 1
    end

    * gain of each offset in units of the static current, against a zero drawn straight between the two
    * zero cycles, so that a slow drift of the pump over the run does not tilt the small offsets
    let valid = finished * (mean(fired) gt 0.999) * (icp gt 1e-6)
    let zero = (charge[0] + charge[11]) / 2
    let gain = vector(cycles) * 0
    let cycle = 1
    while cycle < 11
      let baseline = charge[0] + (charge[11] - charge[0]) * cycle / 11
      let gain[cycle] = (charge[cycle] - baseline) / (icp * offsets[cycle] * 1e-12)
      let cycle = cycle + 1
    end
    let wide = gain[3,10]
    let low = 0
    let high = 1000
    let zero_ps = 1000
    let drift_ps = 1000
    if valid
      let low = vecmin(wide)
      let high = vecmax(wide)
      let zero_ps = zero / icp * 1e12
      let drift_ps = (charge[11] - charge[0]) / icp * 1e12
    else
      let gain = gain * 0
    end
    let cycle = 1
    foreach label p2 m2 p5 m5 p10 m10 p20 m20 p50 m50
      let value = gain[cycle]
      echo "gain_{$label}_c{$code}_v$tag = $&value"
      let cycle = cycle + 1
    end
    echo "gain_low_c{$code}_v$tag = $&low"
    echo "gain_high_c{$code}_v$tag = $&high"
    echo "zero_ps_c{$code}_v$tag = $&zero_ps"
    echo "zero_drift_ps_c{$code}_v$tag = $&drift_ps"

    * gain from the 0.6 V pumps, net charge at zero offset from all, worst of each
    if $tag = 6
      if gained = 0
        let gain_low = low
        let gain_high = high
      else
        if low lt gain_low
          let gain_low = low
        end
        if high gt gain_high
          let gain_high = high
        end
      end
      let gained = gained + 1
    end
    if measured = 0
      let zero_worst = zero_ps
      let drift_worst = drift_ps
    else
      if abs(zero_ps) gt abs(zero_worst)
        let zero_worst = zero_ps
      end
      if abs(drift_ps) gt abs(drift_worst)
        let drift_worst = drift_ps
      end
    end
    let measured = measured + 1
  end
end

echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "zero_charge_ps = $&zero_worst"
echo "zero_drift_ps = $&drift_worst"
.endc

.end
