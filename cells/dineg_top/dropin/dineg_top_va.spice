* dineg_top_va: the Verilog-A view of dineg_top (IHP SG13G2, 1.2 V), drop-in wrapper. Written by
* `make dropin` (tcl/dropin.tcl) from cells/negres_core/va_params.tsv and cells/dineg_top/bias_params.tsv; do not edit.
*
* In a deck (no kit library is needed):
*   .include <this folder>/dineg_top_va.spice
*   X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0
*   .control
*   pre_osdi <this folder>/dineg_top_va.osdi
*   ...
* dineg_top_va.osdi: `openvaf dineg_top_va.va -o dineg_top_va.osdi` in this folder.
* corner: the index of a named corner (any other index stops the run with a message); each
* corner's parameters were fitted at the kit sections below:
*  index corner mos   res      hbt
*     0  tt  mos_tt  res_typ  hbt_typ
*     1  ss  mos_ss  res_wcs  hbt_wcs
*     2  ff  mos_ff  res_bcs  hbt_bcs
*     3  sf  mos_sf  res_typ  hbt_typ
*     4  fs  mos_fs  res_typ  hbt_typ
* Temperature: the circuit's (.temp) plus dtemp (C); the parameters were fitted at
* -40, 27, 125 C and are interpolated between them and held outside.
* Pins, code and common mode as the transistor view (dineg_top.spice): the common mode of V1/V2 is
* the circuit's to hold at 0.6 V. The model has the core's port and internal capacitances, not the
* decoupling capacitor or the bias's dynamics.
.subckt dineg_top_va V1 V2 VDD VSS B0 B1 B2 B3 corner=0 dtemp=0
.model nrva negres_core_va
+ t_lo=-40
+ t_mid=27
+ t_hi=125
+ iref=1e-6
+ kfl=8
+ hsoft=5e-3
+ ku=4
+ rbias_lo={corner==0 ? 122897 : corner==1 ? 136532 : corner==2 ? 108658 : corner==3 ? 115772 : 129707}
+ rbias_mid={corner==0 ? 83021.5 : corner==1 ? 92802.3 : corner==2 ? 72835.6 : corner==3 ? 77924.8 : 87907.5}
+ rbias_hi={corner==0 ? 52122 : corner==1 ? 59185.7 : corner==2 ? 44799.3 : corner==3 ? 48457.9 : 55650.9}
+ ileak_lo={corner==0 ? 3.36107e-08 : corner==1 ? 4.1535e-09 : corner==2 ? 1.59798e-07 : corner==3 ? 8.92052e-09 : 8.36882e-08}
+ ileak_mid={corner==0 ? 1.64282e-07 : corner==1 ? 4.65385e-08 : corner==2 ? 4.23566e-07 : corner==3 ? 8.9165e-08 : 2.69547e-07}
+ ileak_hi={corner==0 ? 4.96798e-07 : corner==1 ? 2.42996e-07 : corner==2 ? 8.56908e-07 : corner==3 ? 3.52157e-07 : 6.60182e-07}
+ g0_lo={corner==0 ? 1.00065 : corner==1 ? 0.958608 : corner==2 ? 1.03944 : corner==3 ? 0.972553 : 0.992059}
+ g0_mid={corner==0 ? 1.03367 : corner==1 ? 1.00994 : corner==2 ? 1.12095 : corner==3 ? 1.01978 : 1.02495}
+ g0_hi={corner==0 ? 1.42908 : corner==1 ? 1.02527 : corner==2 ? 0.416949 : corner==3 ? 1.05344 : 0.553494}
+ p_lo={corner==0 ? 0.0964205 : corner==1 ? 0.096674 : corner==2 ? 0.0834023 : corner==3 ? 0.221158 : 0.137351}
+ p_mid={corner==0 ? 0.199589 : corner==1 ? 0.113345 : corner==2 ? 0.139467 : corner==3 ? 0.116674 : 0.215647}
+ p_hi={corner==0 ? -0.267933 : corner==1 ? 0.0480725 : corner==2 ? -0.267388 : corner==3 ? 0.0485836 : -0.318644}
+ iw_lo={corner==0 ? 5.3179e-08 : corner==1 ? 9.26925e-08 : corner==2 ? 1.6609e-07 : corner==3 ? 3.81322e-08 : 4.6833e-08}
+ iw_mid={corner==0 ? 1.0733e-07 : corner==1 ? 3.31387e-10 : corner==2 ? 6.43828e-07 : corner==3 ? 1.5744e-07 : 3.60111e-07}
+ iw_hi={corner==0 ? 2.4461e-06 : corner==1 ? 4.45493e-07 : corner==2 ? 7.67045e-07 : corner==3 ? 6.27754e-07 : 5.55045e-07}
+ q_lo={corner==0 ? 2.73967 : corner==1 ? 3.89215 : corner==2 ? 3.5776 : corner==3 ? 0.824228 : 1.4248}
+ q_mid={corner==0 ? 1.31994 : corner==1 ? 0.541286 : corner==2 ? 2.95544 : corner==3 ? 3.87751 : 2.65092}
+ q_hi={corner==0 ? 0.989042 : corner==1 ? 3.87177 : corner==2 ? 4 : corner==3 ? 3.09615 : 1.51694}
+ icc_lo={corner==0 ? 7.4243e-06 : corner==1 ? 8.10313e-06 : corner==2 ? 1.14796e-05 : corner==3 ? 7.50481e-06 : 9.85346e-06}
+ icc_mid={corner==0 ? 1.09014e-05 : corner==1 ? 9.61603e-06 : corner==2 ? 3.34305e-05 : corner==3 ? 1.25025e-05 : 8.6712e-06}
+ icc_hi={corner==0 ? 3.15176e-06 : corner==1 ? 1.39625e-05 : corner==2 ? 7.71544e-06 : corner==3 ? 0.00100779 : 6.1836e-06}
+ mcc_lo={corner==0 ? 2.66502 : corner==1 ? 2.4784 : corner==2 ? 2.54108 : corner==3 ? 1.76957 : 1.89976}
+ mcc_mid={corner==0 ? 1.92279 : corner==1 ? 2.38345 : corner==2 ? 1 : corner==3 ? 1.96966 : 2.27191}
+ mcc_hi={corner==0 ? 2.29981 : corner==1 ? 11.1245 : corner==2 ? 4.73522 : corner==3 ? 2.79991 : 3.10648}
+ ic_lo={corner==0 ? 8.45251e-06 : corner==1 ? 9.40309e-06 : corner==2 ? 1.4268e-05 : corner==3 ? 1.25293e-05 : 1.32827e-05}
+ ic_mid={corner==0 ? 1.61069e-05 : corner==1 ? 1.11384e-05 : corner==2 ? 1.92139e-05 : corner==3 ? 1.534e-05 : 1.30103e-05}
+ ic_hi={corner==0 ? 1.12598e-05 : corner==1 ? 1.33416e-05 : corner==2 ? 9.80776e-06 : corner==3 ? 1.56624e-05 : 1.04352e-05}
+ m_lo={corner==0 ? 3.17456 : corner==1 ? 2.98909 : corner==2 ? 2.91693 : corner==3 ? 2.03813 : 2.34489}
+ m_mid={corner==0 ? 2.13929 : corner==1 ? 2.8722 : corner==2 ? 2.16268 : corner==3 ? 2.46593 : 2.26033}
+ m_hi={corner==0 ? 1.97392 : corner==1 ? 34.7882 : corner==2 ? 2.94065 : corner==3 ? 9.70421 : 2.60701}
+ ip_lo={corner==0 ? 1.33971e-05 : corner==1 ? 1.43438e-05 : corner==2 ? 2.45896e-05 : corner==3 ? 2.11891e-05 : 2.17371e-05}
+ ip_mid={corner==0 ? 2.61238e-05 : corner==1 ? 1.6517e-05 : corner==2 ? 2.3986e-05 : corner==3 ? 2.29616e-05 : 2.20892e-05}
+ ip_hi={corner==0 ? 1.94078e-05 : corner==1 ? 1.76794e-06 : corner==2 ? 1.69098e-05 : corner==3 ? 2.05185e-06 : 1.75428e-05}
+ ilc_lo={corner==0 ? 1.46396e-07 : corner==1 ? 1.80286e-08 : corner==2 ? 5.6367e-07 : corner==3 ? 3.8569e-08 : 3.50794e-07}
+ ilc_mid={corner==0 ? 6.50705e-07 : corner==1 ? 2.0276e-07 : corner==2 ? 1.26885e-06 : corner==3 ? 3.87535e-07 : 9.1246e-07}
+ ilc_hi={corner==0 ? 1.85813e-06 : corner==1 ? 9.89461e-07 : corner==2 ? 3.39241e-06 : corner==3 ? 1.3467e-06 : 2.50869e-06}
+ gc_lo={corner==0 ? 1.02077 : corner==1 ? 1.00447 : corner==2 ? 0.995411 : corner==3 ? 1.03267 : 0.98729}
+ gc_mid={corner==0 ? 0.976375 : corner==1 ? 1.00731 : corner==2 ? 0.97264 : corner==3 ? 0.993444 : 0.967077}
+ gc_hi={corner==0 ? 0.953739 : corner==1 ? 0.958768 : corner==2 ? 0.924438 : corner==3 ? 0.965654 : 0.935828}
+ icap_lo={corner==0 ? 4.93165e-05 : corner==1 ? 8.27524e-05 : corner==2 ? 1.9829e-05 : corner==3 ? 8.56295e-05 : 7.47258e-06}
+ icap_mid={corner==0 ? 5.21931e-05 : corner==1 ? 0.000105422 : corner==2 ? 0.00100701 : corner==3 ? 1.48822e-05 : 5.89091e-05}
+ icap_hi={corner==0 ? 0.000139709 : corner==1 ? 1.22857e-05 : corner==2 ? 3.09077e-05 : corner==3 ? 1.33424e-05 : 0.000199463}
+ mc_lo={corner==0 ? 1.31739 : corner==1 ? 1 : corner==2 ? 23.1699 : corner==3 ? 1 : 12.6607}
+ mc_mid={corner==0 ? 14.5321 : corner==1 ? 1.08017 : corner==2 ? 6.13111 : corner==3 ? 4.19206 : 13.6988}
+ mc_hi={corner==0 ? 12.0807 : corner==1 ? 17.3698 : corner==2 ? 29.9971 : corner==3 ? 30 : 10.8705}
+ k_lo={corner==0 ? 0.000297153 : corner==1 ? 0.000287336 : corner==2 ? 0.0003077 : corner==3 ? 0.000292871 : 0.000301655}
+ k_mid={corner==0 ? 0.000205805 : corner==1 ? 0.000199009 : corner==2 ? 0.000213928 : corner==3 ? 0.000202743 : 0.00020902}
+ k_hi={corner==0 ? 0.000118581 : corner==1 ? 0.000113877 : corner==2 ? 0.000123371 : corner==3 ? 0.000116311 : 0.000120729}
+ n_lo={corner==0 ? 1.23435 : corner==1 ? 1.22871 : corner==2 ? 1.22957 : corner==3 ? 1.23082 : 1.23262}
+ n_mid={corner==0 ? 1.21967 : corner==1 ? 1.21653 : corner==2 ? 1.23638 : corner==3 ? 1.21738 : 1.22001}
+ n_hi={corner==0 ? 1.25949 : corner==1 ? 1.21855 : corner==2 ? 1.29512 : corner==3 ? 1.23346 : 1.27805}
+ vt_lo={corner==0 ? 0.269306 : corner==1 ? 0.305725 : corner==2 ? 0.233477 : corner==3 ? 0.287171 : 0.252009}
+ vt_mid={corner==0 ? 0.217858 : corner==1 ? 0.253459 : corner==2 ? 0.181514 : corner==3 ? 0.235292 : 0.200045}
+ vt_hi={corner==0 ? 0.114392 : corner==1 ? 0.153557 : corner==2 ? 0.0752084 : corner==3 ? 0.13271 : 0.0950755}
+ sfl_lo=-0.1
+ sfl_mid={corner==0 ? -0.1 : corner==1 ? -0.0299488 : corner==2 ? -0.1 : corner==3 ? -0.03954 : -0.1}
+ sfl_hi={corner==0 ? -0.0235056 : corner==1 ? -0.0332741 : corner==2 ? -0.0282678 : corner==3 ? -0.0257374 : -0.0213179}
+ theta_lo={corner==0 ? 2.24371e-14 : corner==1 ? 5.12829e-15 : corner==2 ? 2.64187e-12 : corner==3 ? 1.39957e-14 : 3.13425e-09}
+ theta_mid={corner==0 ? 0.0581726 : corner==1 ? 0.037373 : corner==2 ? 0.0523719 : corner==3 ? 0.0338122 : 0.0685166}
+ theta_hi={corner==0 ? 0.100471 : corner==1 ? 0.121777 : corner==2 ? 0.147144 : corner==3 ? 0.0905009 : 0.135674}
+ gam_lo={corner==0 ? 5.66508 : corner==1 ? 5.57993 : corner==2 ? 6.18962 : corner==3 ? 5.57938 : 5.77537}
+ gam_mid={corner==0 ? 5.86414 : corner==1 ? 5.73496 : corner==2 ? 6.22159 : corner==3 ? 5.65864 : 6.2636}
+ gam_hi={corner==0 ? 5.5945 : corner==1 ? 5.67912 : corner==2 ? 5.40102 : corner==3 ? 5.78484 : 5.46601}
+ gamd_lo={corner==0 ? 4.41052 : corner==1 ? 2.70976 : corner==2 ? 6.0639 : corner==3 ? 2.26573 : 7.53481}
+ gamd_mid={corner==0 ? 3.16405 : corner==1 ? 8 : corner==2 ? 4.04216 : corner==3 ? 8 : 2.87327}
+ gamd_hi={corner==0 ? 0.161792 : corner==1 ? 8 : corner==2 ? 1.63165 : corner==3 ? 8 : 0.379751}
+ cport_lo={corner==0 ? 5.14008e-14 : corner==1 ? 5.00956e-14 : corner==2 ? 5.28983e-14 : corner==3 ? 5.06903e-14 : 5.21835e-14}
+ cport_mid={corner==0 ? 5.26616e-14 : corner==1 ? 5.13177e-14 : corner==2 ? 5.41827e-14 : corner==3 ? 5.19314e-14 : 5.34545e-14}
+ cport_hi={corner==0 ? 5.46135e-14 : corner==1 ? 5.31826e-14 : corner==2 ? 5.62618e-14 : corner==3 ? 5.38327e-14 : 5.54637e-14}
+ cmir_lo={corner==0 ? 6.46606e-14 : corner==1 ? 6.28981e-14 : corner==2 ? 6.65128e-14 : corner==3 ? 6.53958e-14 : 6.39304e-14}
+ cmir_mid={corner==0 ? 6.51371e-14 : corner==1 ? 6.34608e-14 : corner==2 ? 6.69195e-14 : corner==3 ? 6.58741e-14 : 6.44145e-14}
+ cmir_hi={corner==0 ? 6.56308e-14 : corner==1 ? 6.40164e-14 : corner==2 ? 6.73957e-14 : corner==3 ? 6.63792e-14 : 6.49141e-14}
+ pmir_lo={corner==0 ? 0.0263235 : corner==1 ? 0.0261286 : corner==2 ? 0.0266243 : corner==3 ? 0.0264062 : 0.0262934}
+ pmir_mid={corner==0 ? 0.0234778 : corner==1 ? 0.0232102 : corner==2 ? 0.0238207 : corner==3 ? 0.0235981 : 0.0233929}
+ pmir_hi={corner==0 ? 0.0203278 : corner==1 ? 0.0200195 : corner==2 ? 0.0206822 : corner==3 ? 0.0204683 : 0.0202065}
+ tsrc_lo={corner==0 ? 1.89784e-09 : corner==1 ? 1.50705e-09 : corner==2 ? 2.41957e-09 : corner==3 ? 1.89649e-09 : 1.88678e-09}
+ tsrc_mid={corner==0 ? 2.12053e-09 : corner==1 ? 1.74715e-09 : corner==2 ? 2.58855e-09 : corner==3 ? 2.12785e-09 : 2.10721e-09}
+ tsrc_hi={corner==0 ? 3.00997e-09 : corner==1 ? 3.06306e-09 : corner==2 ? 3.28806e-09 : corner==3 ? 3.17706e-09 : 2.9317e-09}
+ tsr2_lo={corner==0 ? 7.45973e-10 : corner==1 ? 8.66411e-10 : corner==2 ? 6.84385e-10 : corner==3 ? 7.47647e-10 : 7.46779e-10}
+ tsr2_mid={corner==0 ? 7.00567e-10 : corner==1 ? 7.67663e-10 : corner==2 ? 6.88592e-10 : corner==3 ? 6.99728e-10 : 7.02497e-10}
+ tsr2_hi={corner==0 ? 7.22382e-10 : corner==1 ? 6.43258e-10 : corner==2 ? 8.07059e-10 : corner==3 ? 6.95214e-10 : 7.36708e-10}
+ tsz_lo={corner==0 ? -5.58017e-09 : corner==1 ? -4.55896e-09 : corner==2 ? -6.71431e-09 : corner==3 ? -5.50287e-09 : -5.62252e-09}
+ tsz_mid={corner==0 ? -6.00425e-09 : corner==1 ? -5.06619e-09 : corner==2 ? -6.86748e-09 : corner==3 ? -5.92104e-09 : -6.06704e-09}
+ tsz_hi={corner==0 ? -7.56133e-09 : corner==1 ? -7.4427e-09 : corner==2 ? -8.3551e-09 : corner==3 ? -7.61908e-09 : -7.66748e-09}
+ kboot_lo={corner==0 ? 0.631058 : corner==1 ? 0.615455 : corner==2 ? 0.63113 : corner==3 ? 0.627504 : 0.633979}
+ kboot_mid={corner==0 ? 0.630859 : corner==1 ? 0.621635 : corner==2 ? 0.621583 : corner==3 ? 0.626568 : 0.634603}
+ kboot_hi={corner==0 ? 0.612488 : corner==1 ? 0.611464 : corner==2 ? 0.60646 : corner==3 ? 0.604286 : 0.620796}
+ cboot_lo={corner==0 ? 1.00423e-13 : corner==1 ? 9.71056e-14 : corner==2 ? 1.04991e-13 : corner==3 ? 9.89613e-14 : 1.02301e-13}
+ cboot_mid={corner==0 ? 1.02907e-13 : corner==1 ? 9.86004e-14 : corner==2 ? 1.07333e-13 : corner==3 ? 1.00711e-13 : 1.04774e-13}
+ cboot_hi={corner==0 ? 1.0682e-13 : corner==1 ? 1.03088e-13 : corner==2 ? 1.11736e-13 : corner==3 ? 1.04973e-13 : 1.09103e-13}
+ cgq_lo={corner==0 ? 4.75794e-14 : corner==1 ? 4.62492e-14 : corner==2 ? 4.9099e-14 : corner==3 ? 4.68726e-14 : 4.83578e-14}
+ cgq_mid={corner==0 ? 4.88234e-14 : corner==1 ? 4.74511e-14 : corner==2 ? 5.03685e-14 : corner==3 ? 4.8097e-14 : 4.96119e-14}
+ cgq_hi={corner==0 ? 5.06958e-14 : corner==1 ? 4.92412e-14 : corner==2 ? 5.23426e-14 : corner==3 ? 4.99262e-14 : 5.15293e-14}
+ tmz_lo={corner==0 ? -6.80007e-10 : corner==1 ? -6.76249e-10 : corner==2 ? -6.28057e-10 : corner==3 ? -6.82576e-10 : -6.52448e-10}
+ tmz_mid={corner==0 ? -5.7145e-10 : corner==1 ? -6.23183e-10 : corner==2 ? -5.52996e-10 : corner==3 ? -6.19568e-10 : -5.51455e-10}
+ tmz_hi={corner==0 ? -5.04498e-10 : corner==1 ? -4.70179e-10 : corner==2 ? -4.99766e-10 : corner==3 ? -5.11156e-10 : -4.73897e-10}
+ ic8_lo={corner==0 ? 3.3733e-06 : corner==1 ? 3.25838e-06 : corner==2 ? 3.40823e-06 : corner==3 ? 3.35086e-06 : 3.35226e-06}
+ ic8_mid={corner==0 ? 4.73156e-06 : corner==1 ? 4.68404e-06 : corner==2 ? 4.83802e-06 : corner==3 ? 4.7745e-06 : 4.7308e-06}
+ ic8_hi={corner==0 ? 6.79542e-06 : corner==1 ? 6.64499e-06 : corner==2 ? 7.1867e-06 : corner==3 ? 6.75373e-06 : 6.88687e-06}
.model nbva dineg_bias_va
+ t_lo=-40
+ t_mid=27
+ t_hi=125
+ ilsb={corner==0 ? 6.005333e-07 : corner==1 ? 5.444377e-07 : corner==2 ? 6.682991e-07 : corner==3 ? 5.998092e-07 : 6.011879e-07}
+ alpha={corner==0 ? 1.198021 : corner==1 ? 1.199306 : corner==2 ? 1.196346 : corner==3 ? 1.197974 : 1.19789}
+ kc_lo={corner==0 ? 0.9999696 : corner==1 ? 1.000026 : corner==2 ? 0.9999055 : corner==3 ? 0.9999702 : 0.999963}
+ kc_mid={corner==0 ? 1.000072 : corner==1 ? 0.9999392 : corner==2 ? 1.000224 : corner==3 ? 1.000071 : 1.000088}
+ kc_hi={corner==0 ? 0.9999581 : corner==1 ? 1.000035 : corner==2 ? 0.9998702 : corner==3 ? 0.999959 : 0.9999491}
+ iqref_lo={corner==0 ? 6.21354e-06 : corner==1 ? 5.63966e-06 : corner==2 ? 6.91456e-06 : corner==3 ? 6.20658e-06 : 6.22016e-06}
+ iqref_mid={corner==0 ? 7.15742e-06 : corner==1 ? 6.50099e-06 : corner==2 ? 7.96034e-06 : corner==3 ? 7.14726e-06 : 7.16714e-06}
+ iqref_hi={corner==0 ? 8.4926e-06 : corner==1 ? 7.71963e-06 : corner==2 ? 9.44527e-06 : corner==3 ? 8.4768e-06 : 8.50902e-06}
+ iqdac_lo={corner==0 ? 9.06362e-07 : corner==1 ? 8.08383e-07 : corner==2 ? 1.0242e-06 : corner==3 ? 9.0547e-07 : 9.07403e-07}
+ iqdac_mid={corner==0 ? 1.25943e-06 : corner==1 ? 1.12798e-06 : corner==2 ? 1.42025e-06 : corner==3 ? 1.25924e-06 : 1.26025e-06}
+ iqdac_hi={corner==0 ? 1.78589e-06 : corner==1 ? 1.58867e-06 : corner==2 ? 2.10184e-06 : corner==3 ? 1.81342e-06 : 1.77525e-06}
+ t0k=300.15
+ vbe0=0.676847
+ vbe_s1=-1.278179e-3
+ vbe_s2=-0.41978e-6
+ dvbe_tc1=167.804e-6
+ rtc1=165.3965e-6
+ rtc2=0.38146e-6
+ corner_ok={corner==0 ? 1 : corner==1 ? 1 : corner==2 ? 1 : corner==3 ? 1 : corner==4 ? 1 : 0}
Ncore V1 V2 IBIAS VDD VSS nrva dtemp={dtemp}
Nbias IBIAS B0 B1 B2 B3 VDD VSS nbva dtemp={dtemp}
.ends dineg_top_va
