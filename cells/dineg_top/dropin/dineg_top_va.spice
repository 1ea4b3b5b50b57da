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
* corner: the index of a corner triple, 0..44 below (0..4 the named corners, 5..44 the other
* triples); any other value stops the run with a message naming it. The bias (reference and DAC)
* takes the parameters fitted at the triple's kit sections, the core those fitted at the named
* corner with the triple's MOS section (the core's figures follow the MOS corner; its I0 comes
* from the bias):
* index corner     mos     res      hbt      core
*    0  tt         mos_tt  res_typ  hbt_typ  tt
*    1  ss         mos_ss  res_wcs  hbt_wcs  ss
*    2  ff         mos_ff  res_bcs  hbt_bcs  ff
*    3  sf         mos_sf  res_typ  hbt_typ  sf
*    4  fs         mos_fs  res_typ  hbt_typ  fs
*    5  tt_typ_wcs mos_tt  res_typ  hbt_wcs  tt
*    6  tt_typ_bcs mos_tt  res_typ  hbt_bcs  tt
*    7  tt_wcs_typ mos_tt  res_wcs  hbt_typ  tt
*    8  tt_wcs_wcs mos_tt  res_wcs  hbt_wcs  tt
*    9  tt_wcs_bcs mos_tt  res_wcs  hbt_bcs  tt
*   10  tt_bcs_typ mos_tt  res_bcs  hbt_typ  tt
*   11  tt_bcs_wcs mos_tt  res_bcs  hbt_wcs  tt
*   12  tt_bcs_bcs mos_tt  res_bcs  hbt_bcs  tt
*   13  ss_typ_typ mos_ss  res_typ  hbt_typ  ss
*   14  ss_typ_wcs mos_ss  res_typ  hbt_wcs  ss
*   15  ss_typ_bcs mos_ss  res_typ  hbt_bcs  ss
*   16  ss_wcs_typ mos_ss  res_wcs  hbt_typ  ss
*   17  ss_wcs_bcs mos_ss  res_wcs  hbt_bcs  ss
*   18  ss_bcs_typ mos_ss  res_bcs  hbt_typ  ss
*   19  ss_bcs_wcs mos_ss  res_bcs  hbt_wcs  ss
*   20  ss_bcs_bcs mos_ss  res_bcs  hbt_bcs  ss
*   21  ff_typ_typ mos_ff  res_typ  hbt_typ  ff
*   22  ff_typ_wcs mos_ff  res_typ  hbt_wcs  ff
*   23  ff_typ_bcs mos_ff  res_typ  hbt_bcs  ff
*   24  ff_wcs_typ mos_ff  res_wcs  hbt_typ  ff
*   25  ff_wcs_wcs mos_ff  res_wcs  hbt_wcs  ff
*   26  ff_wcs_bcs mos_ff  res_wcs  hbt_bcs  ff
*   27  ff_bcs_typ mos_ff  res_bcs  hbt_typ  ff
*   28  ff_bcs_wcs mos_ff  res_bcs  hbt_wcs  ff
*   29  sf_typ_wcs mos_sf  res_typ  hbt_wcs  sf
*   30  sf_typ_bcs mos_sf  res_typ  hbt_bcs  sf
*   31  sf_wcs_typ mos_sf  res_wcs  hbt_typ  sf
*   32  sf_wcs_wcs mos_sf  res_wcs  hbt_wcs  sf
*   33  sf_wcs_bcs mos_sf  res_wcs  hbt_bcs  sf
*   34  sf_bcs_typ mos_sf  res_bcs  hbt_typ  sf
*   35  sf_bcs_wcs mos_sf  res_bcs  hbt_wcs  sf
*   36  sf_bcs_bcs mos_sf  res_bcs  hbt_bcs  sf
*   37  fs_typ_wcs mos_fs  res_typ  hbt_wcs  fs
*   38  fs_typ_bcs mos_fs  res_typ  hbt_bcs  fs
*   39  fs_wcs_typ mos_fs  res_wcs  hbt_typ  fs
*   40  fs_wcs_wcs mos_fs  res_wcs  hbt_wcs  fs
*   41  fs_wcs_bcs mos_fs  res_wcs  hbt_bcs  fs
*   42  fs_bcs_typ mos_fs  res_bcs  hbt_typ  fs
*   43  fs_bcs_wcs mos_fs  res_bcs  hbt_wcs  fs
*   44  fs_bcs_bcs mos_fs  res_bcs  hbt_bcs  fs
* Temperature: the circuit's (.temp) plus dtemp (C); the parameters were fitted at
* -40, 27, 125 C and are interpolated between them and held outside.
* I0, the current the bias sinks out of the core (A): print @n.x1.nbias[isink] for an instance X1.
* Pins, code and common mode as the transistor view (dineg_top.spice): the common mode of V1/V2 is
* the circuit's to hold at 0.6 V. The model has the core's port and internal capacitances, not the
* decoupling capacitor or the bias's dynamics.
.subckt dineg_top_va V1 V2 VDD VSS B0 B1 B2 B3 corner=0 dtemp=0
.param core_index={corner==0 ? 0 : corner==1 ? 1 : corner==2 ? 2 : corner==3 ? 3 : corner==4 ? 4 : corner==5 ? 0 : corner==6 ? 0 : corner==7 ? 0 : corner==8 ? 0 : corner==9 ? 0 : corner==10 ? 0 : corner==11 ? 0 : corner==12 ? 0 : corner==13 ? 1 : corner==14 ? 1 : corner==15 ? 1 : corner==16 ? 1 : corner==17 ? 1 : corner==18 ? 1 : corner==19 ? 1 : corner==20 ? 1 : corner==21 ? 2 : corner==22 ? 2 : corner==23 ? 2 : corner==24 ? 2 : corner==25 ? 2 : corner==26 ? 2 : corner==27 ? 2 : corner==28 ? 2 : corner==29 ? 3 : corner==30 ? 3 : corner==31 ? 3 : corner==32 ? 3 : corner==33 ? 3 : corner==34 ? 3 : corner==35 ? 3 : corner==36 ? 3 : corner==37 ? 4 : corner==38 ? 4 : corner==39 ? 4 : corner==40 ? 4 : corner==41 ? 4 : corner==42 ? 4 : corner==43 ? 4 : 4}
.model nrva negres_core_va
+ t_lo=-40
+ t_mid=27
+ t_hi=125
+ iref=1e-6
+ hsoft=5e-3
+ ku=4
+ ke=20
+ vclip=0.02
+ vmo=0.1
+ tcm=1e-6
+ rbias_lo={core_index==0 ? 122897 : core_index==1 ? 136532 : core_index==2 ? 108658 : core_index==3 ? 115772 : 129707}
+ rbias_mid={core_index==0 ? 83021.5 : core_index==1 ? 92802.3 : core_index==2 ? 72835.6 : core_index==3 ? 77924.8 : 87907.5}
+ rbias_hi={core_index==0 ? 52122 : core_index==1 ? 59185.7 : core_index==2 ? 44799.3 : core_index==3 ? 48457.9 : 55650.9}
+ ileak_lo={core_index==0 ? 3.39474e-08 : core_index==1 ? 4.20048e-09 : core_index==2 ? 1.61021e-07 : core_index==3 ? 9.01848e-09 : 8.44265e-08}
+ ileak_mid={core_index==0 ? 1.65319e-07 : core_index==1 ? 4.68877e-08 : core_index==2 ? 4.25453e-07 : core_index==3 ? 8.97896e-08 : 2.70989e-07}
+ ileak_hi={core_index==0 ? 4.97568e-07 : core_index==1 ? 2.43653e-07 : core_index==2 ? 8.56161e-07 : core_index==3 ? 3.53837e-07 : 6.60266e-07}
+ g0_lo={core_index==0 ? 1.02396 : core_index==1 ? 0.906087 : core_index==2 ? 1.04581 : core_index==3 ? 0.994387 : 1.01391}
+ g0_mid={core_index==0 ? 1.04002 : core_index==1 ? 1.14697 : core_index==2 ? 1.29411 : core_index==3 ? 1.0585 : 0.892133}
+ g0_hi={core_index==0 ? 1.2243 : core_index==1 ? 1.02445 : core_index==2 ? 0.430879 : core_index==3 ? 0.995415 : 0.429711}
+ p_lo={core_index==0 ? 0.176454 : core_index==1 ? 0.225561 : core_index==2 ? 0.0770419 : core_index==3 ? 0.0989469 : 0.0896493}
+ p_mid={core_index==0 ? 0.0903649 : core_index==1 ? 0.184165 : core_index==2 ? -0.207449 : core_index==3 ? 0.171066 : 0.163782}
+ p_hi={core_index==0 ? -0.593165 : core_index==1 ? 0.0477583 : core_index==2 ? -0.370473 : core_index==3 ? -0.0793709 : -0.468949}
+ iw_lo={core_index==0 ? 1.83958e-08 : core_index==1 ? 4.70905e-08 : core_index==2 ? 1.75928e-07 : core_index==3 ? 9.43615e-08 : 7.51803e-08}
+ iw_mid={core_index==0 ? 1.65634e-07 : core_index==1 ? 1.31896e-08 : core_index==2 ? 6.98909e-07 : core_index==3 ? 9.05227e-09 : 3.92721e-07}
+ iw_hi={core_index==0 ? 5.202e-07 : core_index==1 ? 4.51181e-07 : core_index==2 ? 6.90306e-07 : core_index==3 ? 5.98215e-07 : 5.666e-07}
+ q_lo={core_index==0 ? 0.700172 : core_index==1 ? 1.02957 : core_index==2 ? 4 : core_index==3 ? 4 : 2.88244}
+ q_mid={core_index==0 ? 3.34745 : core_index==1 ? 0.419379 : core_index==2 ? 3.92626 : core_index==3 ? 0.570663 : 3.64323}
+ q_hi={core_index==0 ? 0.674159 : core_index==1 ? 4 : core_index==2 ? 4 : core_index==3 ? 3.997 : 4}
+ icc_lo={core_index==0 ? 1.09246e-05 : core_index==1 ? 7.42735e-06 : core_index==2 ? 8.06105e-06 : core_index==3 ? 8.62295e-06 : 7.09662e-06}
+ icc_mid={core_index==0 ? 1.05178e-05 : core_index==1 ? 9.29653e-06 : core_index==2 ? 1.91146e-06 : core_index==3 ? 0.000997951 : 1.16911e-05}
+ icc_hi={core_index==0 ? 3.32666e-06 : core_index==1 ? 1.54811e-05 : core_index==2 ? 8.01596e-06 : core_index==3 ? 3.36101e-05 : 5.8028e-06}
+ mcc_lo={core_index==0 ? 1.89095 : core_index==1 ? 1.75276 : core_index==2 ? 3.17038 : core_index==3 ? 2.52565 : 3.27596}
+ mcc_mid={core_index==0 ? 2.93435 : core_index==1 ? 2.18251 : core_index==2 ? 1 : core_index==3 ? 1 : 1.01035}
+ mcc_hi={core_index==0 ? 1.3583 : core_index==1 ? 8.21569 : core_index==2 ? 4.53257 : core_index==3 ? 1 : 3.21297}
+ ic_lo={core_index==0 ? 1.56482e-05 : core_index==1 ? 1.32652e-05 : core_index==2 ? 8.45838e-06 : core_index==3 ? 1.00564e-05 : 7.63557e-06}
+ ic_mid={core_index==0 ? 1.14811e-05 : core_index==1 ? 1.1586e-05 : core_index==2 ? 2.15869e-05 : core_index==3 ? 2.65709e-05 : 3.49305e-05}
+ ic_hi={core_index==0 ? 1.13426e-05 : core_index==1 ? 1.2915e-05 : core_index==2 ? 1.00199e-05 : core_index==3 ? 1.46608e-05 : 1.02171e-05}
+ m_lo={core_index==0 ? 2.21247 : core_index==1 ? 1.9692 : core_index==2 ? 3.76848 : core_index==3 ? 3.00683 : 3.74035}
+ m_mid={core_index==0 ? 3.41854 : core_index==1 ? 2.56262 : core_index==2 ? 1.6755 : core_index==3 ? 1.88258 : 1.53835}
+ m_hi={core_index==0 ? 5.15086 : core_index==1 ? 26.1692 : core_index==2 ? 3.47861 : core_index==3 ? 20.9692 : 2.57413}
+ ip_lo={core_index==0 ? 2.58408e-05 : core_index==1 ? 2.16945e-05 : core_index==2 ? 1.3309e-05 : core_index==3 ? 1.58035e-05 : 1.18935e-05}
+ ip_mid={core_index==0 ? 1.7368e-05 : core_index==1 ? 1.75467e-05 : core_index==2 ? 3.27126e-05 : core_index==3 ? 2.48057e-05 : 5.20157e-05}
+ ip_hi={core_index==0 ? 1.26875e-05 : core_index==1 ? 3.92569e-06 : core_index==2 ? 1.64606e-05 : core_index==3 ? 1.50393e-06 : 1.73425e-05}
+ ilc_lo={core_index==0 ? 1.46742e-07 : core_index==1 ? 1.80248e-08 : core_index==2 ? 7.53542e-07 : core_index==3 ? 3.85612e-08 : 3.79151e-07}
+ ilc_mid={core_index==0 ? 7.69913e-07 : core_index==1 ? 2.0305e-07 : core_index==2 ? 2.15233e-06 : core_index==3 ? 3.98794e-07 : 1.32469e-06}
+ ilc_hi={core_index==0 ? 2.55015e-06 : core_index==1 ? 1.16627e-06 : core_index==2 ? 4.60158e-06 : core_index==3 ? 1.75184e-06 : 3.48148e-06}
+ gc_lo={core_index==0 ? 1.0372 : core_index==1 ? 0.980229 : core_index==2 ? 1.08568 : core_index==3 ? 1.0244 : 1.04999}
+ gc_mid={core_index==0 ? 1.05767 : core_index==1 ? 1.01821 : core_index==2 ? 1.10373 : core_index==3 ? 1.04598 : 1.07018}
+ gc_hi={core_index==0 ? 1.07874 : core_index==1 ? 1.02057 : core_index==2 ? 1.08429 : core_index==3 ? 1.08463 : 1.07623}
+ icap_lo={core_index==0 ? 9.71303e-05 : core_index==1 ? 0.0001185 : core_index==2 ? 8.6118e-05 : core_index==3 ? 0.000103277 : 9.14732e-05}
+ icap_mid={core_index==0 ? 0.000111917 : core_index==1 ? 0.000119548 : core_index==2 ? 9.87913e-05 : core_index==3 ? 0.000117366 : 0.000105463}
+ icap_hi={core_index==0 ? 0.000131067 : core_index==1 ? 1.5714e-05 : core_index==2 ? 0.000178797 : core_index==3 ? 0.000107416 : 0.000147657}
+ mc_lo={core_index==0 ? 1 : core_index==1 ? 1.02605 : core_index==2 ? 1 : core_index==3 ? 1 : 1}
+ mc_mid=1
+ mc_hi={core_index==0 ? 1 : core_index==1 ? 3.54043 : core_index==2 ? 1 : core_index==3 ? 1 : 1}
+ iq_lo={core_index==0 ? 1.70071e-07 : core_index==1 ? 0.00012341 : core_index==2 ? 1.09145e-07 : core_index==3 ? 3.45338e-07 : 1.28885e-07}
+ iq_mid={core_index==0 ? 1.85293e-07 : core_index==1 ? 2.66312e-07 : core_index==2 ? 2.81689e-07 : core_index==3 ? 2.15765e-07 : 1.9337e-07}
+ iq_hi={core_index==0 ? 7.18285e-07 : core_index==1 ? 3.72514e-07 : core_index==2 ? 1.55146e-06 : core_index==3 ? 4.73738e-07 : 1.05453e-06}
+ k_lo={core_index==0 ? 0.000300581 : core_index==1 ? 0.000290686 : core_index==2 ? 0.000311098 : core_index==3 ? 0.000296258 : 0.000305078}
+ k_mid={core_index==0 ? 0.000207291 : core_index==1 ? 0.000200454 : core_index==2 ? 0.000215268 : core_index==3 ? 0.000204214 : 0.000210472}
+ k_hi={core_index==0 ? 0.000118721 : core_index==1 ? 0.000114168 : core_index==2 ? 0.000123302 : core_index==3 ? 0.000116579 : 0.0001207}
+ n_lo={core_index==0 ? 1.24895 : core_index==1 ? 1.24341 : core_index==2 ? 1.24367 : core_index==3 ? 1.24549 : 1.24697}
+ n_mid={core_index==0 ? 1.23054 : core_index==1 ? 1.22739 : core_index==2 ? 1.24664 : core_index==3 ? 1.22831 : 1.23058}
+ n_hi={core_index==0 ? 1.26236 : core_index==1 ? 1.2235 : core_index==2 ? 1.29308 : core_index==3 ? 1.23837 : 1.27736}
+ vt_lo={core_index==0 ? 0.268121 : core_index==1 ? 0.304455 : core_index==2 ? 0.232645 : core_index==3 ? 0.285937 : 0.250858}
+ vt_mid={core_index==0 ? 0.215477 : core_index==1 ? 0.250795 : core_index==2 ? 0.177288 : core_index==3 ? 0.232675 : 0.196531}
+ vt_hi={core_index==0 ? 0.106541 : core_index==1 ? 0.148224 : core_index==2 ? 0.0638075 : core_index==3 ? 0.126188 : 0.0853197}
+ sfl_lo={core_index==0 ? 0.00421781 : core_index==1 ? 0.00164928 : core_index==2 ? 0.00340706 : core_index==3 ? 0.00429389 : 0.0015541}
+ sfl_mid={core_index==0 ? 0.00166939 : core_index==1 ? -0.00372937 : core_index==2 ? 0.00487011 : core_index==3 ? -0.00107467 : 0.00424805}
+ sfl_hi={core_index==0 ? 0.00430158 : core_index==1 ? -0.00934247 : core_index==2 ? 0.00593935 : core_index==3 ? -0.00535309 : 0.0067079}
+ theta_lo={core_index==0 ? 1.0826e-06 : core_index==1 ? 5.47268e-05 : core_index==2 ? 5.17105e-05 : core_index==3 ? 3.33865e-07 : 0.000397495}
+ theta_mid={core_index==0 ? 9.13364e-07 : core_index==1 ? 0.00049055 : core_index==2 ? 3.7071e-06 : core_index==3 ? 2.76264e-07 : 7.11881e-06}
+ theta_hi={core_index==0 ? 4.50974e-05 : core_index==1 ? 4.14851e-06 : core_index==2 ? 0.0832074 : core_index==3 ? 0.000145997 : 0.0241198}
+ gam_lo={core_index==0 ? 0.00743038 : core_index==1 ? 0.104346 : core_index==2 ? 0.00993108 : core_index==3 ? 0.128936 : 0.00771207}
+ gam_mid={core_index==0 ? 0.0123163 : core_index==1 ? 0.0051797 : core_index==2 ? 0.0270708 : core_index==3 ? 0.00873031 : 0.0153281}
+ gam_hi={core_index==0 ? 0.0548069 : core_index==1 ? 0.0631361 : core_index==2 ? 0.0756419 : core_index==3 ? 0.0475957 : 0.0635854}
+ gamd_lo={core_index==0 ? 0.020886 : core_index==1 ? 0.0845085 : core_index==2 ? 0.00531713 : core_index==3 ? 0.015588 : 3.4177}
+ gamd_mid={core_index==0 ? 0.0859885 : core_index==1 ? 0.0605591 : core_index==2 ? 0.000330901 : core_index==3 ? 2.53007 : 0.000201316}
+ gamd_hi={core_index==0 ? 6.08082 : core_index==1 ? 6.87181 : core_index==2 ? 0.145877 : core_index==3 ? 0.0505707 : 1.52909}
+ kfl_lo={core_index==0 ? 34.5614 : core_index==1 ? 39.9726 : core_index==2 ? 23.8863 : core_index==3 ? 39.9374 : 26.6895}
+ kfl_mid={core_index==0 ? 24.5423 : core_index==1 ? 39.3974 : core_index==2 ? 20.025 : core_index==3 ? 39.8754 : 36.8149}
+ kfl_hi={core_index==0 ? 32.7472 : core_index==1 ? 39.9904 : core_index==2 ? 14.2649 : core_index==3 ? 29.9277 : 20.1949}
+ kp_lo={core_index==0 ? 0.000372327 : core_index==1 ? 0.000367283 : core_index==2 ? 0.00040673 : core_index==3 ? 0.000416845 : 0.000347353}
+ kp_mid={core_index==0 ? 0.000298591 : core_index==1 ? 0.000276307 : core_index==2 ? 0.000311297 : core_index==3 ? 0.000326289 : 0.000267585}
+ kp_hi={core_index==0 ? 0.000248298 : core_index==1 ? 0.000222778 : core_index==2 ? 0.000290028 : core_index==3 ? 0.000265613 : 0.000233809}
+ an_lo={core_index==0 ? 0.716214 : core_index==1 ? 0.761679 : core_index==2 ? 0.699261 : core_index==3 ? 0.737145 : 0.698079}
+ an_mid={core_index==0 ? 0.742701 : core_index==1 ? 0.794253 : core_index==2 ? 0.750653 : core_index==3 ? 0.763524 : 0.72624}
+ an_hi={core_index==0 ? 0.707828 : core_index==1 ? 0.759238 : core_index==2 ? 0.651503 : core_index==3 ? 0.749089 : 0.67424}
+ imx0_lo={core_index==0 ? 0.00014562 : core_index==1 ? 0.000160269 : core_index==2 ? 0.000121864 : core_index==3 ? 0.000140532 : 0.000128764}
+ imx0_mid={core_index==0 ? 0.000103242 : core_index==1 ? 0.000119537 : core_index==2 ? 9.67708e-05 : core_index==3 ? 9.75553e-05 : 9.62867e-05}
+ imx0_hi={core_index==0 ? 6.07275e-05 : core_index==1 ? 5.22193e-05 : core_index==2 ? 7.60353e-05 : core_index==3 ? 5.81051e-05 : 6.69891e-05}
+ imx1_lo={core_index==0 ? 3.9806 : core_index==1 ? 3.71425 : core_index==2 ? 4.77411 : core_index==3 ? 4.7212 : 4.43535}
+ imx1_mid={core_index==0 ? 3.65691 : core_index==1 ? 8.31151 : core_index==2 ? 4.20344 : core_index==3 ? 6.1914 : 3.89844}
+ imx1_hi={core_index==0 ? 2.39892 : core_index==1 ? 4.07972 : core_index==2 ? 0.0649109 : core_index==3 ? 2.86374 : 1.18073}
+ kb_lo={core_index==0 ? 4.21922 : core_index==1 ? 4.14069 : core_index==2 ? 4.30813 : core_index==3 ? 4.24026 : 4.20076}
+ kb_mid={core_index==0 ? 4.19423 : core_index==1 ? 4.13018 : core_index==2 ? 4.27269 : core_index==3 ? 4.21433 : 4.17679}
+ kb_hi={core_index==0 ? 4.19007 : core_index==1 ? 4.14433 : core_index==2 ? 4.27061 : core_index==3 ? 4.20913 : 4.17505}
+ ibmax_lo={core_index==0 ? 4.79593e-05 : core_index==1 ? 4.61364e-05 : core_index==2 ? 4.89389e-05 : core_index==3 ? 4.71058e-05 : 4.8674e-05}
+ ibmax_mid={core_index==0 ? 6.59915e-05 : core_index==1 ? 6.40054e-05 : core_index==2 ? 6.61287e-05 : core_index==3 ? 6.49301e-05 : 6.67923e-05}
+ ibmax_hi={core_index==0 ? 9.11867e-05 : core_index==1 ? 7.89152e-05 : core_index==2 ? 8.79695e-05 : core_index==3 ? 8.91583e-05 : 9.09122e-05}
+ cport_lo={core_index==0 ? 5.14008e-14 : core_index==1 ? 5.00956e-14 : core_index==2 ? 5.28983e-14 : core_index==3 ? 5.06903e-14 : 5.21835e-14}
+ cport_mid={core_index==0 ? 5.26616e-14 : core_index==1 ? 5.13177e-14 : core_index==2 ? 5.41827e-14 : core_index==3 ? 5.19314e-14 : 5.34545e-14}
+ cport_hi={core_index==0 ? 5.46135e-14 : core_index==1 ? 5.31826e-14 : core_index==2 ? 5.62618e-14 : core_index==3 ? 5.38327e-14 : 5.54637e-14}
+ cmir_lo={core_index==0 ? 6.46606e-14 : core_index==1 ? 6.28981e-14 : core_index==2 ? 6.65128e-14 : core_index==3 ? 6.53958e-14 : 6.39304e-14}
+ cmir_mid={core_index==0 ? 6.51371e-14 : core_index==1 ? 6.34608e-14 : core_index==2 ? 6.69195e-14 : core_index==3 ? 6.58741e-14 : 6.44145e-14}
+ cmir_hi={core_index==0 ? 6.56308e-14 : core_index==1 ? 6.40164e-14 : core_index==2 ? 6.73957e-14 : core_index==3 ? 6.63792e-14 : 6.49141e-14}
+ pmir_lo={core_index==0 ? 0.0263235 : core_index==1 ? 0.0261286 : core_index==2 ? 0.0266243 : core_index==3 ? 0.0264062 : 0.0262934}
+ pmir_mid={core_index==0 ? 0.0234778 : core_index==1 ? 0.0232102 : core_index==2 ? 0.0238207 : core_index==3 ? 0.0235981 : 0.0233929}
+ pmir_hi={core_index==0 ? 0.0203278 : core_index==1 ? 0.0200195 : core_index==2 ? 0.0206822 : core_index==3 ? 0.0204683 : 0.0202065}
+ tsrc_lo={core_index==0 ? 1.89784e-09 : core_index==1 ? 1.50705e-09 : core_index==2 ? 2.41957e-09 : core_index==3 ? 1.89649e-09 : 1.88678e-09}
+ tsrc_mid={core_index==0 ? 2.12053e-09 : core_index==1 ? 1.74715e-09 : core_index==2 ? 2.58855e-09 : core_index==3 ? 2.12785e-09 : 2.10721e-09}
+ tsrc_hi={core_index==0 ? 3.00997e-09 : core_index==1 ? 3.06306e-09 : core_index==2 ? 3.28806e-09 : core_index==3 ? 3.17706e-09 : 2.9317e-09}
+ tsr2_lo={core_index==0 ? 7.45973e-10 : core_index==1 ? 8.66411e-10 : core_index==2 ? 6.84385e-10 : core_index==3 ? 7.47647e-10 : 7.46779e-10}
+ tsr2_mid={core_index==0 ? 7.00567e-10 : core_index==1 ? 7.67663e-10 : core_index==2 ? 6.88592e-10 : core_index==3 ? 6.99728e-10 : 7.02497e-10}
+ tsr2_hi={core_index==0 ? 7.22382e-10 : core_index==1 ? 6.43258e-10 : core_index==2 ? 8.07059e-10 : core_index==3 ? 6.95214e-10 : 7.36708e-10}
+ tsz_lo={core_index==0 ? -5.58017e-09 : core_index==1 ? -4.55896e-09 : core_index==2 ? -6.71431e-09 : core_index==3 ? -5.50287e-09 : -5.62252e-09}
+ tsz_mid={core_index==0 ? -6.00425e-09 : core_index==1 ? -5.06619e-09 : core_index==2 ? -6.86748e-09 : core_index==3 ? -5.92104e-09 : -6.06704e-09}
+ tsz_hi={core_index==0 ? -7.56133e-09 : core_index==1 ? -7.4427e-09 : core_index==2 ? -8.3551e-09 : core_index==3 ? -7.61908e-09 : -7.66748e-09}
+ kboot_lo={core_index==0 ? 0.631058 : core_index==1 ? 0.615455 : core_index==2 ? 0.63113 : core_index==3 ? 0.627504 : 0.633979}
+ kboot_mid={core_index==0 ? 0.630859 : core_index==1 ? 0.621635 : core_index==2 ? 0.621583 : core_index==3 ? 0.626568 : 0.634603}
+ kboot_hi={core_index==0 ? 0.612488 : core_index==1 ? 0.611464 : core_index==2 ? 0.60646 : core_index==3 ? 0.604286 : 0.620796}
+ cboot_lo={core_index==0 ? 1.00279e-13 : core_index==1 ? 9.71251e-14 : core_index==2 ? 1.03677e-13 : core_index==3 ? 9.89068e-14 : 1.0173e-13}
+ cboot_mid={core_index==0 ? 1.01412e-13 : core_index==1 ? 9.8214e-14 : core_index==2 ? 1.0475e-13 : core_index==3 ? 9.99834e-14 : 1.02925e-13}
+ cboot_hi={core_index==0 ? 1.02654e-13 : core_index==1 ? 9.84766e-14 : core_index==2 ? 1.08782e-13 : core_index==3 ? 1.00949e-13 : 1.05113e-13}
+ cgq_lo={core_index==0 ? 4.75794e-14 : core_index==1 ? 4.62492e-14 : core_index==2 ? 4.9099e-14 : core_index==3 ? 4.68726e-14 : 4.83578e-14}
+ cgq_mid={core_index==0 ? 4.88234e-14 : core_index==1 ? 4.74511e-14 : core_index==2 ? 5.03685e-14 : core_index==3 ? 4.8097e-14 : 4.96119e-14}
+ cgq_hi={core_index==0 ? 5.06958e-14 : core_index==1 ? 4.92412e-14 : core_index==2 ? 5.23426e-14 : core_index==3 ? 4.99262e-14 : 5.15293e-14}
+ tmz_lo={core_index==0 ? -6.91375e-10 : core_index==1 ? -6.76713e-10 : core_index==2 ? -7.09986e-10 : core_index==3 ? -6.87889e-10 : -6.92039e-10}
+ tmz_mid={core_index==0 ? -6.77465e-10 : core_index==1 ? -6.58022e-10 : core_index==2 ? -7.0882e-10 : core_index==3 ? -6.72137e-10 : -6.81378e-10}
+ tmz_hi={core_index==0 ? -7.70132e-10 : core_index==1 ? -7.83414e-10 : core_index==2 ? -6.78134e-10 : core_index==3 ? -7.59913e-10 : -7.32146e-10}
+ ic8_lo={core_index==0 ? 3.38052e-06 : core_index==1 ? 3.24663e-06 : core_index==2 ? 3.51641e-06 : core_index==3 ? 3.34707e-06 : 3.41328e-06}
+ ic8_mid={core_index==0 ? 4.85652e-06 : core_index==1 ? 4.69547e-06 : core_index==2 ? 5.02823e-06 : core_index==3 ? 4.81474e-06 : 4.89827e-06}
+ ic8_hi={core_index==0 ? 6.99855e-06 : core_index==1 ? 6.88592e-06 : core_index==2 ? 7.1858e-06 : core_index==3 ? 6.9524e-06 : 7.02975e-06}
.model nbva dineg_bias_va
+ t_lo=-40
+ t_mid=27
+ t_hi=125
+ ilsb={corner==0 ? 6.005333e-07 : corner==1 ? 5.444377e-07 : corner==2 ? 6.682991e-07 : corner==3 ? 5.998092e-07 : corner==4 ? 6.011879e-07 : corner==5 ? 5.993736e-07 : corner==6 ? 6.014004e-07 : corner==7 ? 5.468209e-07 : corner==8 ? 5.45755e-07 : corner==9 ? 5.476209e-07 : corner==10 ? 6.660491e-07 : corner==11 ? 6.647788e-07 : corner==12 ? 6.669962e-07 : corner==13 ? 5.99127e-07 : corner==14 ? 5.979708e-07 : corner==15 ? 5.999922e-07 : corner==16 ? 5.455013e-07 : corner==17 ? 5.462995e-07 : corner==18 ? 6.645358e-07 : corner==19 ? 6.632689e-07 : corner==20 ? 6.654775e-07 : corner==21 ? 6.017941e-07 : corner==22 ? 6.00635e-07 : corner==23 ? 6.026608e-07 : corner==24 ? 5.480486e-07 : corner==25 ? 5.469834e-07 : corner==26 ? 5.488482e-07 : corner==27 ? 6.673534e-07 : corner==28 ? 6.660831e-07 : corner==29 ? 5.986518e-07 : corner==30 ? 6.006754e-07 : corner==31 ? 5.461537e-07 : corner==32 ? 5.450889e-07 : corner==33 ? 5.46953e-07 : corner==34 ? 6.652546e-07 : corner==35 ? 6.639861e-07 : corner==36 ? 6.661993e-07 : corner==37 ? 6.000288e-07 : corner==38 ? 6.020557e-07 : corner==39 ? 5.474301e-07 : corner==40 ? 5.463635e-07 : corner==41 ? 5.48231e-07 : corner==42 ? 6.667632e-07 : corner==43 ? 6.654956e-07 : 6.677088e-07}
+ alpha={corner==0 ? 1.198021 : corner==1 ? 1.199306 : corner==2 ? 1.196346 : corner==3 ? 1.197974 : corner==4 ? 1.19789 : corner==5 ? 1.198409 : corner==6 ? 1.197755 : corner==7 ? 1.19798 : corner==8 ? 1.198376 : corner==9 ? 1.197708 : corner==10 ? 1.19809 : corner==11 ? 1.198469 : corner==12 ? 1.197837 : corner==13 ? 1.19895 : corner==14 ? 1.199338 : corner==15 ? 1.198682 : corner==16 ? 1.198914 : corner==17 ? 1.198639 : corner==18 ? 1.198992 : corner==19 ? 1.199371 : corner==20 ? 1.198726 : corner==21 ? 1.196725 : corner==22 ? 1.197121 : corner==23 ? 1.19645 : corner==24 ? 1.196902 : corner==25 ? 1.19731 : corner==26 ? 1.196621 : corner==27 ? 1.196608 : corner==28 ? 1.196991 : corner==29 ? 1.198361 : corner==30 ? 1.19771 : corner==31 ? 1.197948 : corner==32 ? 1.19834 : corner==33 ? 1.197677 : corner==34 ? 1.198019 : corner==35 ? 1.198395 : corner==36 ? 1.197764 : corner==37 ? 1.198283 : corner==38 ? 1.19762 : corner==39 ? 1.197867 : corner==40 ? 1.19827 : corner==41 ? 1.197589 : corner==42 ? 1.197954 : corner==43 ? 1.198342 : 1.197692}
+ kc_lo={corner==0 ? 0.9999696 : corner==1 ? 1.000026 : corner==2 ? 0.9999055 : corner==3 ? 0.9999702 : corner==4 ? 0.999963 : corner==5 ? 0.9999676 : corner==6 ? 0.9999706 : corner==7 ? 0.9999903 : corner==8 ? 0.9999888 : corner==9 ? 0.9999918 : corner==10 ? 0.9999464 : corner==11 ? 0.9999448 : corner==12 ? 0.9999476 : corner==13 ? 1.000005 : corner==14 ? 1.000003 : corner==15 ? 1.000006 : corner==16 ? 1.000027 : corner==17 ? 1.000028 : corner==18 ? 0.9999771 : corner==19 ? 0.9999758 : corner==20 ? 0.9999769 : corner==21 ? 0.9999526 : corner==22 ? 0.9999523 : corner==23 ? 0.9999524 : corner==24 ? 1.000003 : corner==25 ? 1.000003 : corner==26 ? 1.000003 : corner==27 ? 0.9999053 : corner==28 ? 0.9999042 : corner==29 ? 0.9999688 : corner==30 ? 0.9999711 : corner==31 ? 0.9999922 : corner==32 ? 0.9999905 : corner==33 ? 0.9999934 : corner==34 ? 0.9999453 : corner==35 ? 0.9999437 : corner==36 ? 0.9999461 : corner==37 ? 0.9999612 : corner==38 ? 0.9999642 : corner==39 ? 0.999988 : corner==40 ? 0.9999867 : corner==41 ? 0.9999891 : corner==42 ? 0.9999368 : corner==43 ? 0.9999349 : 0.999939}
+ kc_mid={corner==0 ? 1.000072 : corner==1 ? 0.9999392 : corner==2 ? 1.000224 : corner==3 ? 1.000071 : corner==4 ? 1.000088 : corner==5 ? 1.000077 : corner==6 ? 1.00007 : corner==7 ? 1.000023 : corner==8 ? 1.000027 : corner==9 ? 1.000019 : corner==10 ? 1.000127 : corner==11 ? 1.000131 : corner==12 ? 1.000124 : corner==13 ? 0.9999887 : corner==14 ? 0.9999924 : corner==15 ? 0.9999865 : corner==16 ? 0.9999349 : corner==17 ? 0.9999329 : corner==18 ? 1.000054 : corner==19 ? 1.000058 : corner==20 ? 1.000055 : corner==21 ? 1.000113 : corner==22 ? 1.000113 : corner==23 ? 1.000113 : corner==24 ? 0.9999924 : corner==25 ? 0.9999926 : corner==26 ? 0.9999927 : corner==27 ? 1.000225 : corner==28 ? 1.000228 : corner==29 ? 1.000074 : corner==30 ? 1.000069 : corner==31 ? 1.000019 : corner==32 ? 1.000023 : corner==33 ? 1.000016 : corner==34 ? 1.00013 : corner==35 ? 1.000134 : corner==36 ? 1.000128 : corner==37 ? 1.000092 : corner==38 ? 1.000085 : corner==39 ? 1.000028 : corner==40 ? 1.000032 : corner==41 ? 1.000026 : corner==42 ? 1.00015 : corner==43 ? 1.000155 : 1.000145}
+ kc_hi={corner==0 ? 0.9999581 : corner==1 ? 1.000035 : corner==2 ? 0.9998702 : corner==3 ? 0.999959 : corner==4 ? 0.9999491 : corner==5 ? 0.9999555 : corner==6 ? 0.9999596 : corner==7 ? 0.9999867 : corner==8 ? 0.9999847 : corner==9 ? 0.9999887 : corner==10 ? 0.9999263 : corner==11 ? 0.999924 : corner==12 ? 0.999928 : corner==13 ? 1.000007 : corner==14 ? 1.000004 : corner==15 ? 1.000008 : corner==16 ? 1.000038 : corner==17 ? 1.000039 : corner==18 ? 0.9999685 : corner==19 ? 0.9999667 : corner==20 ? 0.9999682 : corner==21 ? 0.9999349 : corner==22 ? 0.9999344 : corner==23 ? 0.9999346 : corner==24 ? 1.000004 : corner==25 ? 1.000004 : corner==26 ? 1.000004 : corner==27 ? 0.9998699 : corner==28 ? 0.9998684 : corner==29 ? 0.999957 : corner==30 ? 0.9999603 : corner==31 ? 0.9999893 : corner==32 ? 0.9999869 : corner==33 ? 0.9999909 : corner==34 ? 0.9999248 : corner==35 ? 0.9999226 : corner==36 ? 0.9999258 : corner==37 ? 0.9999466 : corner==38 ? 0.9999508 : corner==39 ? 0.9999835 : corner==40 ? 0.9999817 : corner==41 ? 0.9999851 : corner==42 ? 0.9999131 : corner==43 ? 0.9999104 : 0.9999162}
+ iqref_lo={corner==0 ? 6.21354e-06 : corner==1 ? 5.63966e-06 : corner==2 ? 6.91456e-06 : corner==3 ? 6.20658e-06 : corner==4 ? 6.22016e-06 : corner==5 ? 6.23229e-06 : corner==6 ? 6.19895e-06 : corner==7 ? 5.65518e-06 : corner==8 ? 5.67218e-06 : corner==9 ? 5.64197e-06 : corner==10 ? 6.89582e-06 : corner==11 ? 6.91672e-06 : corner==12 ? 6.87954e-06 : corner==13 ? 6.17933e-06 : corner==14 ? 6.19812e-06 : corner==15 ? 6.16471e-06 : corner==16 ? 5.62261e-06 : corner==17 ? 5.60937e-06 : corner==18 ? 6.85968e-06 : corner==19 ? 6.88062e-06 : corner==20 ? 6.84336e-06 : corner==21 ? 6.24663e-06 : corner==22 ? 6.26534e-06 : corner==23 ? 6.23208e-06 : corner==24 ? 5.68667e-06 : corner==25 ? 5.70364e-06 : corner==26 ? 5.67349e-06 : corner==27 ? 6.93081e-06 : corner==28 ? 6.95166e-06 : corner==29 ? 6.22536e-06 : corner==30 ? 6.19198e-06 : corner==31 ? 5.64917e-06 : corner==32 ? 5.66619e-06 : corner==33 ? 5.63594e-06 : corner==34 ? 6.88775e-06 : corner==35 ? 6.90867e-06 : corner==36 ? 6.87145e-06 : corner==37 ? 6.23889e-06 : corner==38 ? 6.20559e-06 : corner==39 ? 5.66088e-06 : corner==40 ? 5.67786e-06 : corner==41 ? 5.64768e-06 : corner==42 ? 6.90354e-06 : corner==43 ? 6.92442e-06 : 6.88728e-06}
+ iqref_mid={corner==0 ? 7.15742e-06 : corner==1 ? 6.50099e-06 : corner==2 ? 7.96034e-06 : corner==3 ? 7.14726e-06 : corner==4 ? 7.16714e-06 : corner==5 ? 7.18181e-06 : corner==6 ? 7.13848e-06 : corner==7 ? 6.51167e-06 : corner==8 ? 6.53382e-06 : corner==9 ? 6.4945e-06 : corner==10 ? 7.94654e-06 : corner==11 ? 7.9737e-06 : corner==12 ? 7.92542e-06 : corner==13 ? 7.12281e-06 : corner==14 ? 7.14728e-06 : corner==15 ? 7.10381e-06 : corner==16 ? 6.47877e-06 : corner==17 ? 6.46154e-06 : corner==18 ? 7.90993e-06 : corner==19 ? 7.93717e-06 : corner==20 ? 7.88875e-06 : corner==21 ? 7.19048e-06 : corner==22 ? 7.2148e-06 : corner==23 ? 7.1716e-06 : corner==24 ? 6.54319e-06 : corner==25 ? 6.56527e-06 : corner==26 ? 6.52607e-06 : corner==27 ? 7.98139e-06 : corner==28 ? 8.00847e-06 : corner==29 ? 7.17168e-06 : corner==30 ? 7.12829e-06 : corner==31 ? 6.50263e-06 : corner==32 ? 6.52481e-06 : corner==33 ? 6.48544e-06 : corner==34 ? 7.93503e-06 : corner==35 ? 7.96222e-06 : corner==36 ? 7.91389e-06 : corner==37 ? 7.19152e-06 : corner==38 ? 7.14822e-06 : corner==39 ? 6.52031e-06 : corner==40 ? 6.54243e-06 : corner==41 ? 6.50316e-06 : corner==42 ? 7.95758e-06 : corner==43 ? 7.98474e-06 : 7.93647e-06}
+ iqref_hi={corner==0 ? 8.4926e-06 : corner==1 ? 7.71963e-06 : corner==2 ? 9.44527e-06 : corner==3 ? 8.4768e-06 : corner==4 ? 8.50902e-06 : corner==5 ? 8.52521e-06 : corner==6 ? 8.46728e-06 : corner==7 ? 7.72519e-06 : corner==8 ? 7.75479e-06 : corner==9 ? 7.70223e-06 : corner==10 ? 9.43042e-06 : corner==11 ? 9.46676e-06 : corner==12 ? 9.40214e-06 : corner==13 ? 8.45519e-06 : corner==14 ? 8.48832e-06 : corner==15 ? 8.42928e-06 : corner==16 ? 7.68969e-06 : corner==17 ? 7.66638e-06 : corner==18 ? 9.39026e-06 : corner==19 ? 9.4275e-06 : corner==20 ? 9.36095e-06 : corner==21 ? 8.53597e-06 : corner==22 ? 8.56839e-06 : corner==23 ? 8.51083e-06 : corner==24 ? 7.76947e-06 : corner==25 ? 7.79892e-06 : corner==26 ? 7.74666e-06 : corner==27 ? 9.47329e-06 : corner==28 ? 9.50936e-06 : corner==29 ? 8.50958e-06 : corner==30 ? 8.4513e-06 : corner==31 ? 7.7108e-06 : corner==32 ? 7.74051e-06 : corner==33 ? 7.68773e-06 : corner==34 ? 9.41273e-06 : corner==35 ? 9.44935e-06 : corner==36 ? 9.38414e-06 : corner==37 ? 8.54155e-06 : corner==38 ? 8.48378e-06 : corner==39 ? 7.74072e-06 : corner==40 ? 7.77026e-06 : corner==41 ? 7.71783e-06 : corner==42 ? 9.44814e-06 : corner==43 ? 9.48439e-06 : 9.41999e-06}
+ iqdac_lo={corner==0 ? 9.06362e-07 : corner==1 ? 8.08383e-07 : corner==2 ? 1.0242e-06 : corner==3 ? 9.0547e-07 : corner==4 ? 9.07403e-07 : corner==5 ? 9.04547e-07 : corner==6 ? 9.07709e-07 : corner==7 ? 8.2999e-07 : corner==8 ? 8.28312e-07 : corner==9 ? 8.31241e-07 : corner==10 ? 9.99071e-07 : corner==11 ? 9.97094e-07 : corner==12 ? 1.00053e-06 : corner==13 ? 8.85021e-07 : corner==14 ? 8.8324e-07 : corner==15 ? 8.86343e-07 : corner==16 ? 8.10029e-07 : corner==17 ? 8.11256e-07 : corner==18 ? 9.76089e-07 : corner==19 ? 9.74148e-07 : corner==20 ? 9.77523e-07 : corner==21 ? 9.28363e-07 : corner==22 ? 9.26515e-07 : corner==23 ? 9.29735e-07 : corner==24 ? 8.50599e-07 : corner==25 ? 8.4889e-07 : corner==26 ? 8.51873e-07 : corner==27 ? 1.02272e-06 : corner==28 ? 1.0207e-06 : corner==29 ? 9.03658e-07 : corner==30 ? 9.06815e-07 : corner==31 ? 8.29178e-07 : corner==32 ? 8.27504e-07 : corner==33 ? 8.30427e-07 : corner==34 ? 9.98082e-07 : corner==35 ? 9.96109e-07 : corner==36 ? 9.9954e-07 : corner==37 ? 9.05585e-07 : corner==38 ? 9.08753e-07 : corner==39 ? 8.30951e-07 : corner==40 ? 8.2927e-07 : corner==41 ? 8.32205e-07 : corner==42 ? 1.00021e-06 : corner==43 ? 9.98229e-07 : 1.00167e-06}
+ iqdac_mid={corner==0 ? 1.25943e-06 : corner==1 ? 1.12798e-06 : corner==2 ? 1.42025e-06 : corner==3 ? 1.25924e-06 : corner==4 ? 1.26025e-06 : corner==5 ? 1.25714e-06 : corner==6 ? 1.26115e-06 : corner==7 ? 1.15287e-06 : corner==8 ? 1.15076e-06 : corner==9 ? 1.15446e-06 : corner==10 ? 1.38887e-06 : corner==11 ? 1.38637e-06 : corner==12 ? 1.39073e-06 : corner==13 ? 1.23502e-06 : corner==14 ? 1.23277e-06 : corner==15 ? 1.23671e-06 : corner==16 ? 1.13006e-06 : corner==17 ? 1.13162e-06 : corner==18 ? 1.3625e-06 : corner==19 ? 1.36004e-06 : corner==20 ? 1.36433e-06 : corner==21 ? 1.28712e-06 : corner==22 ? 1.28479e-06 : corner==23 ? 1.28885e-06 : corner==24 ? 1.17903e-06 : corner==25 ? 1.17689e-06 : corner==26 ? 1.18064e-06 : corner==27 ? 1.41837e-06 : corner==28 ? 1.41583e-06 : corner==29 ? 1.25695e-06 : corner==30 ? 1.26095e-06 : corner==31 ? 1.15276e-06 : corner==32 ? 1.15065e-06 : corner==33 ? 1.15435e-06 : corner==34 ? 1.38855e-06 : corner==35 ? 1.38606e-06 : corner==36 ? 1.39041e-06 : corner==37 ? 1.25796e-06 : corner==38 ? 1.26197e-06 : corner==39 ? 1.15362e-06 : corner==40 ? 1.1515e-06 : corner==41 ? 1.15521e-06 : corner==42 ? 1.38978e-06 : corner==43 ? 1.38729e-06 : 1.39164e-06}
+ iqdac_hi={corner==0 ? 1.78589e-06 : corner==1 ? 1.58867e-06 : corner==2 ? 2.10184e-06 : corner==3 ? 1.81342e-06 : corner==4 ? 1.77525e-06 : corner==5 ? 1.7829e-06 : corner==6 ? 1.78814e-06 : corner==7 ? 1.6364e-06 : corner==8 ? 1.63365e-06 : corner==9 ? 1.63848e-06 : corner==10 ? 1.96739e-06 : corner==11 ? 1.96413e-06 : corner==12 ? 1.96984e-06 : corner==13 ? 1.73869e-06 : corner==14 ? 1.73575e-06 : corner==15 ? 1.7409e-06 : corner==16 ? 1.59138e-06 : corner==17 ? 1.59343e-06 : corner==18 ? 1.91707e-06 : corner==19 ? 1.91388e-06 : corner==20 ? 1.91945e-06 : corner==21 ? 1.91597e-06 : corner==22 ? 1.91297e-06 : corner==23 ? 1.91823e-06 : corner==24 ? 1.76503e-06 : corner==25 ? 1.76226e-06 : corner==26 ? 1.76712e-06 : corner==27 ? 2.09938e-06 : corner==28 ? 2.09609e-06 : corner==29 ? 1.81044e-06 : corner==30 ? 1.81567e-06 : corner==31 ? 1.66411e-06 : corner==32 ? 1.66136e-06 : corner==33 ? 1.66619e-06 : corner==34 ? 1.99458e-06 : corner==35 ? 1.99133e-06 : corner==36 ? 1.99702e-06 : corner==37 ? 1.77227e-06 : corner==38 ? 1.77749e-06 : corner==39 ? 1.62572e-06 : corner==40 ? 1.62298e-06 : corner==41 ? 1.6278e-06 : corner==42 ? 1.95686e-06 : corner==43 ? 1.95362e-06 : 1.9593e-06}
+ t0k=300.15
+ vbe0=0.676847
+ vbe_s1=-1.278179e-3
+ vbe_s2=-0.41978e-6
+ dvbe_tc1=167.804e-6
+ rtc1=165.3965e-6
+ rtc2=0.38146e-6
+ corner_ok={corner==0 ? 1 : corner==1 ? 1 : corner==2 ? 1 : corner==3 ? 1 : corner==4 ? 1 : corner==5 ? 1 : corner==6 ? 1 : corner==7 ? 1 : corner==8 ? 1 : corner==9 ? 1 : corner==10 ? 1 : corner==11 ? 1 : corner==12 ? 1 : corner==13 ? 1 : corner==14 ? 1 : corner==15 ? 1 : corner==16 ? 1 : corner==17 ? 1 : corner==18 ? 1 : corner==19 ? 1 : corner==20 ? 1 : corner==21 ? 1 : corner==22 ? 1 : corner==23 ? 1 : corner==24 ? 1 : corner==25 ? 1 : corner==26 ? 1 : corner==27 ? 1 : corner==28 ? 1 : corner==29 ? 1 : corner==30 ? 1 : corner==31 ? 1 : corner==32 ? 1 : corner==33 ? 1 : corner==34 ? 1 : corner==35 ? 1 : corner==36 ? 1 : corner==37 ? 1 : corner==38 ? 1 : corner==39 ? 1 : corner==40 ? 1 : corner==41 ? 1 : corner==42 ? 1 : corner==43 ? 1 : corner==44 ? 1 : 0}
+ corner_index={corner}
Ncore V1 V2 IBIAS VDD VSS nrva dtemp={dtemp}
Nbias IBIAS B0 B1 B2 B3 VDD VSS nbva dtemp={dtemp}
.ends dineg_top_va
