Crossings
=========

This file is written by ``make crossings`` (scripts/crossings.py) from one
``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` run of each bench at
each crossing corner. cell_array is the extracted array, every other block its
schematic. Every figure and every row verdict below is as signoff printed it,
one line a run (rows pinned to a temperature with ``at`` run there too). The
corners are defined in benches/crossings.toml.

loop_bias (vi_bias and bias_ota)
--------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv: loop_gain_db=84.6, unity_mhz=3.103, pm_deg=76.54
     - stability_bias: met on the schematic: 76.54 deg (at least 45) at ss_cold_hv
   * - ss_hot_lv
     - ss_hot_lv: loop_gain_db=82.4, unity_mhz=2.087, pm_deg=77.04
     - stability_bias: met on the schematic: 77.04 deg (at least 45) at ss_hot_lv
   * - ff_hot_lv
     - ff_hot_lv: loop_gain_db=82.34, unity_mhz=3.088, pm_deg=76.02
     - stability_bias: met on the schematic: 76.02 deg (at least 45) at ff_hot_lv
   * - ff_cold_hv
     - ff_cold_hv: loop_gain_db=84.42, unity_mhz=4.571, pm_deg=75.52
     - stability_bias: met on the schematic: 75.52 deg (at least 45) at ff_cold_hv
   * - sf_cold
     - sf_cold: loop_gain_db=83.41, unity_mhz=3.635, pm_deg=76.52
     - stability_bias: met on the schematic: 76.52 deg (at least 45) at sf_cold
   * - sf_hot
     - sf_hot: loop_gain_db=82.4, unity_mhz=2.479, pm_deg=76.89
     - stability_bias: met on the schematic: 76.89 deg (at least 45) at sf_hot
   * - fs_cold
     - fs_cold: loop_gain_db=83.24, unity_mhz=3.756, pm_deg=75.82
     - stability_bias: met on the schematic: 75.82 deg (at least 45) at fs_cold
   * - fs_hot
     - fs_hot: loop_gain_db=82.4, unity_mhz=2.557, pm_deg=76.25
     - stability_bias: met on the schematic: 76.25 deg (at least 45) at fs_hot
   * - ss_bcs
     - ss_bcs: loop_gain_db=81.66, unity_mhz=2.898, pm_deg=76.36
     - stability_bias: met on the schematic: 76.36 deg (at least 45) at ss_bcs
   * - ff_wcs
     - ff_wcs: loop_gain_db=83.95, unity_mhz=2.238, pm_deg=76.68
     - stability_bias: met on the schematic: 76.68 deg (at least 45) at ff_wcs

fs_temp (vi_bias and cell_array)
--------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv: vfs_cold_v=1.6108, vfs_27_v=1.6109, vfs_hot_v=1.6109, drift_pct=0.0033532, margin_cell_mv=187.49, margin_casc_mv=213.49, margin_cgs_mv=790.56
     - fs_temp: met on the schematic: 0.00335322 % (at most 0.5) at ss_cold_hv
   * - ss_hot_lv
     - ss_hot_lv: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.0033565, margin_cell_mv=184.53, margin_casc_mv=206.93, margin_cgs_mv=192.43
     - fs_temp: met on the schematic: 0.00335652 % (at most 0.5) at ss_hot_lv
   * - ff_hot_lv
     - ff_hot_lv: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.0037566, margin_cell_mv=168.26, margin_casc_mv=202.34, margin_cgs_mv=178.28
     - fs_temp: met on the schematic: 0.00375656 % (at most 0.5) at ff_hot_lv
   * - ff_cold_hv
     - ff_cold_hv: vfs_cold_v=1.6108, vfs_27_v=1.6109, vfs_hot_v=1.6109, drift_pct=0.0037712, margin_cell_mv=171.08, margin_casc_mv=209.14, margin_cgs_mv=776.97
     - fs_temp: met on the schematic: 0.0037712 % (at most 0.5) at ff_cold_hv
   * - sf_cold
     - sf_cold: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.003538, margin_cell_mv=178.97, margin_casc_mv=206.6, margin_cgs_mv=188.24
     - fs_temp: met on the schematic: 0.00353797 % (at most 0.5) at sf_cold
   * - sf_hot
     - sf_hot: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.003538, margin_cell_mv=178.97, margin_casc_mv=206.6, margin_cgs_mv=188.24
     - fs_temp: met on the schematic: 0.00353797 % (at most 0.5) at sf_hot
   * - fs_cold
     - fs_cold: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.0035281, margin_cell_mv=175.49, margin_casc_mv=203.53, margin_cgs_mv=183.63
     - fs_temp: met on the schematic: 0.00352805 % (at most 0.5) at fs_cold
   * - fs_hot
     - fs_hot: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.0035281, margin_cell_mv=175.49, margin_casc_mv=203.53, margin_cgs_mv=183.63
     - fs_temp: met on the schematic: 0.00352805 % (at most 0.5) at fs_hot
   * - ss_bcs
     - ss_bcs: vfs_cold_v=1.6108, vfs_27_v=1.6108, vfs_hot_v=1.6109, drift_pct=0.0035202, margin_cell_mv=158.74, margin_casc_mv=193.07, margin_cgs_mv=173.26
     - fs_temp: met on the schematic: 0.00352018 % (at most 0.5) at ss_bcs
   * - ff_wcs
     - ff_wcs: vfs_cold_v=1.6108, vfs_27_v=1.6109, vfs_hot_v=1.6109, drift_pct=0.0035571, margin_cell_mv=196.26, margin_casc_mv=220.85, margin_cgs_mv=794.12
     - fs_temp: met on the schematic: 0.00355714 % (at most 0.5) at ff_wcs

loop_sum (sum_stage and fc_amp (s))
-----------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv code=0: loop_gain_db=76.32, unity_mhz=36.531, pm_deg=98.68 | ss_cold_hv code=1023: loop_gain_db=75.95, unity_mhz=114.85, pm_deg=66.76
     - stability_sum: met on the schematic: 66.76 deg (at least 45) at ss_cold_hv code=1023; 2 values from 66.76 to 98.68
   * - ss_hot_lv
     - ss_hot_lv code=0: loop_gain_db=70.4, unity_mhz=16.806, pm_deg=95.47 | ss_hot_lv code=1023: loop_gain_db=68.71, unity_mhz=35.386, pm_deg=118.35
     - stability_sum: met on the schematic: 95.47 deg (at least 45) at ss_hot_lv code=0; 2 values from 95.47 to 118.35
   * - ff_hot_lv
     - ff_hot_lv code=0: loop_gain_db=68.28, unity_mhz=21.802, pm_deg=90.16 | ff_hot_lv code=1023: loop_gain_db=68.1, unity_mhz=39.89, pm_deg=113.56
     - stability_sum: met on the schematic: 90.16 deg (at least 45) at ff_hot_lv code=0; 2 values from 90.16 to 113.56
   * - ff_cold_hv
     - ff_cold_hv code=0: loop_gain_db=75.85, unity_mhz=44.602, pm_deg=95.18 | ff_cold_hv code=1023: loop_gain_db=75.85, unity_mhz=133.41, pm_deg=66.39
     - stability_sum: met on the schematic: 66.39 deg (at least 45) at ff_cold_hv code=1023; 2 values from 66.39 to 95.18
   * - sf_cold
     - sf_cold code=0: loop_gain_db=74.73, unity_mhz=38.904, pm_deg=98.11 | sf_cold code=1023: loop_gain_db=73.25, unity_mhz=113.47, pm_deg=74.3
     - stability_sum: met on the schematic: 74.3 deg (at least 45) at sf_cold code=1023; 2 values from 74.3 to 98.11
   * - sf_hot
     - sf_hot code=0: loop_gain_db=69.27, unity_mhz=18.859, pm_deg=93.46 | sf_hot code=1023: loop_gain_db=68.42, unity_mhz=35.899, pm_deg=117.11
     - stability_sum: met on the schematic: 93.46 deg (at least 45) at sf_hot code=0; 2 values from 93.46 to 117.11
   * - fs_cold
     - fs_cold code=0: loop_gain_db=74.81, unity_mhz=39.587, pm_deg=96.93 | fs_cold code=1023: loop_gain_db=73.02, unity_mhz=115.61, pm_deg=72.03
     - stability_sum: met on the schematic: 72.03 deg (at least 45) at fs_cold code=1023; 2 values from 72.03 to 96.93
   * - fs_hot
     - fs_hot code=0: loop_gain_db=69.92, unity_mhz=19.222, pm_deg=92.59 | fs_hot code=1023: loop_gain_db=68.55, unity_mhz=38.947, pm_deg=115.39
     - stability_sum: met on the schematic: 92.59 deg (at least 45) at fs_hot code=0; 2 values from 92.59 to 115.39
   * - ss_bcs
     - ss_bcs code=0: loop_gain_db=67.69, unity_mhz=20.142, pm_deg=89.04 | ss_bcs code=1023: loop_gain_db=65.58, unity_mhz=32.88, pm_deg=114.88
     - stability_sum: met on the schematic: 89.04 deg (at least 45) at ss_bcs code=0; 2 values from 89.04 to 114.88
   * - ff_wcs
     - ff_wcs code=0: loop_gain_db=70.88, unity_mhz=18.78, pm_deg=96.49 | ff_wcs code=1023: loop_gain_db=73.05, unity_mhz=60.231, pm_deg=100.72
     - stability_sum: met on the schematic: 96.49 deg (at least 45) at ff_wcs code=0; 2 values from 96.49 to 100.72

loop_dump (sum_stage and fc_amp (d))
------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv code=0: loop_gain_db=75.97, unity_mhz=121.53, pm_deg=61.93 | ss_cold_hv code=1023: loop_gain_db=76.32, unity_mhz=37.701, pm_deg=99.08
     - stability_dump: met on the schematic: 61.93 deg (at least 45) at ss_cold_hv code=0; 2 values from 61.93 to 99.08
   * - ss_hot_lv
     - ss_hot_lv code=0: loop_gain_db=69.01, unity_mhz=47.395, pm_deg=112.63 | ss_hot_lv code=1023: loop_gain_db=70.4, unity_mhz=17.127, pm_deg=96.46
     - stability_dump: met on the schematic: 96.46 deg (at least 45) at ss_hot_lv code=1023; 2 values from 96.46 to 112.63
   * - ff_hot_lv
     - ff_hot_lv code=0: loop_gain_db=68.42, unity_mhz=52.077, pm_deg=110.48 | ff_hot_lv code=1023: loop_gain_db=68.28, unity_mhz=22.209, pm_deg=91.16
     - stability_dump: met on the schematic: 91.16 deg (at least 45) at ff_hot_lv code=1023; 2 values from 91.16 to 110.48
   * - ff_cold_hv
     - ff_cold_hv code=0: loop_gain_db=75.87, unity_mhz=142.66, pm_deg=60.71 | ff_cold_hv code=1023: loop_gain_db=75.85, unity_mhz=45.945, pm_deg=95.69
     - stability_dump: met on the schematic: 60.71 deg (at least 45) at ff_cold_hv code=0; 2 values from 60.71 to 95.69
   * - sf_cold
     - sf_cold code=0: loop_gain_db=73.42, unity_mhz=127.82, pm_deg=64.94 | sf_cold code=1023: loop_gain_db=74.73, unity_mhz=40.126, pm_deg=98.63
     - stability_dump: met on the schematic: 64.94 deg (at least 45) at sf_cold code=0; 2 values from 64.94 to 98.63
   * - sf_hot
     - sf_hot code=0: loop_gain_db=68.71, unity_mhz=46.847, pm_deg=113.8 | sf_hot code=1023: loop_gain_db=69.27, unity_mhz=19.213, pm_deg=94.46
     - stability_dump: met on the schematic: 94.46 deg (at least 45) at sf_hot code=1023; 2 values from 94.46 to 113.8
   * - fs_cold
     - fs_cold code=0: loop_gain_db=73.2, unity_mhz=129.69, pm_deg=62.91 | fs_cold code=1023: loop_gain_db=74.81, unity_mhz=40.812, pm_deg=97.39
     - stability_dump: met on the schematic: 62.91 deg (at least 45) at fs_cold code=0; 2 values from 62.91 to 97.39
   * - fs_hot
     - fs_hot code=0: loop_gain_db=68.88, unity_mhz=52.263, pm_deg=109.91 | fs_hot code=1023: loop_gain_db=69.92, unity_mhz=19.59, pm_deg=93.59
     - stability_dump: met on the schematic: 93.59 deg (at least 45) at fs_hot code=1023; 2 values from 93.59 to 109.91
   * - ss_bcs
     - ss_bcs code=0: loop_gain_db=66, unity_mhz=41.161, pm_deg=114.93 | ss_bcs code=1023: loop_gain_db=67.69, unity_mhz=20.487, pm_deg=90.04
     - stability_dump: met on the schematic: 90.04 deg (at least 45) at ss_bcs code=1023; 2 values from 90.04 to 114.93
   * - ff_wcs
     - ff_wcs code=0: loop_gain_db=73.07, unity_mhz=66.342, pm_deg=96.55 | ff_wcs code=1023: loop_gain_db=70.87, unity_mhz=19.187, pm_deg=97.45
     - stability_dump: met on the schematic: 96.55 deg (at least 45) at ff_wcs code=0; 2 values from 96.55 to 97.45

drivers (lvlshift and swdrv)
----------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv: ps_now=2.3083e-12..3.6, pd_now=1.7187e-12..3.6, t_cross=5.2381e-08..3.5246e-07, v_cross=0.29553..0.29587, t_rise_ps=1.7073e-09, t_rise_pd=2.2767e-09, t_fall_ps=2.3509e-09, t_fall_pd=1.7814e-09, errors=0, delay_ns=2.3509, cross_v=0.29587
     - drivers: met on the schematic: 0 (at most 0) at ss_cold_hv
   * - ss_hot_lv
     - ss_hot_lv: ps_now=9.3353e-09..3.6, pd_now=9.3353e-09..3.6, t_cross=5.3013e-08..3.5318e-07, v_cross=0.28816..0.3591, t_rise_ps=2.255e-09..2.3015e-09, t_rise_pd=3.0213e-09..3.2329e-09, t_fall_ps=3.0987e-09..3.3048e-09, t_fall_pd=2.3324e-09..2.3733e-09, errors=0, delay_ns=3.3048, cross_v=0.3591
     - drivers: met on the schematic: 0 (at most 0) at ss_hot_lv
   * - ff_hot_lv
     - ff_hot_lv: ps_now=2.0027e-08..3.6, pd_now=2.0027e-08..3.6, t_cross=5.2132e-08..3.5221e-07, v_cross=0.33861..0.42594, t_rise_ps=1.3837e-09..1.4787e-09, t_rise_pd=2.0191e-09..2.0549e-09, t_fall_ps=2.0462e-09..2.078e-09, t_fall_pd=1.4068e-09..1.5059e-09, errors=0, delay_ns=2.0779, cross_v=0.42594
     - drivers: met on the schematic: 0 (at most 0) at ff_hot_lv
   * - ff_cold_hv
     - ff_cold_hv: ps_now=1.2473e-09..3.6, pd_now=1.2471e-09..3.6, t_cross=5.1435e-08..3.5169e-07, v_cross=0.35707..0.35836, t_rise_ps=7.995e-10..1.0315e-09, t_rise_pd=1.1834e-09..1.4154e-09, t_fall_ps=1.2041e-09..1.4436e-09, t_fall_pd=8.2027e-10..1.0595e-09, errors=0, delay_ns=1.4436, cross_v=0.35836
     - drivers: met on the schematic: 0 (at most 0) at ff_cold_hv
   * - sf_cold
     - sf_cold: ps_now=5.8381e-11..3.6, pd_now=5.7958e-11..3.6, t_cross=5.2117e-08..3.5211e-07, v_cross=0.27587..0.3628, t_rise_ps=1.4395e-09..1.4717e-09, t_rise_pd=1.8916e-09..1.9653e-09, t_fall_ps=1.8852e-09..1.956e-09, t_fall_pd=1.43e-09..1.4652e-09, errors=0, delay_ns=1.9653, cross_v=0.3628
     - drivers: met on the schematic: 0 (at most 0) at sf_cold
   * - sf_hot
     - sf_hot: ps_now=1.5333e-08..3.6, pd_now=1.5333e-08..3.6, t_cross=5.2703e-08..3.5277e-07, v_cross=0.33961..0.42693, t_rise_ps=1.9798e-09..2.0134e-09, t_rise_pd=2.5642e-09..2.7406e-09, t_fall_ps=2.5528e-09..2.7252e-09, t_fall_pd=1.9684e-09..1.998e-09, errors=0, delay_ns=2.7406, cross_v=0.42693
     - drivers: met on the schematic: 0 (at most 0) at sf_hot
   * - fs_cold
     - fs_cold: ps_now=2.0415e-12..3.6, pd_now=1.5131e-12..3.6, t_cross=5.1839e-08..3.5203e-07, v_cross=0.229..0.29809, t_rise_ps=1.1843e-09..1.2469e-09, t_rise_pd=1.6851e-09..1.8654e-09, t_fall_ps=1.7883e-09..1.9666e-09, t_fall_pd=1.2876e-09..1.3482e-09, errors=0, delay_ns=1.9666, cross_v=0.29809
     - drivers: met on the schematic: 0 (at most 0) at fs_cold
   * - fs_hot
     - fs_hot: ps_now=9.18e-09..3.6, pd_now=9.18e-09..3.6, t_cross=5.2396e-08..3.5269e-07, v_cross=0.29168..0.36615, t_rise_ps=1.6602e-09..1.7983e-09, t_rise_pd=2.3441e-09..2.6399e-09, t_fall_ps=2.4547e-09..2.747e-09, t_fall_pd=1.7708e-09..1.9053e-09, errors=0, delay_ns=2.747, cross_v=0.36615
     - drivers: met on the schematic: 0 (at most 0) at fs_hot
   * - ss_bcs
     - ss_bcs: ps_now=9.3352e-09..3.6, pd_now=9.3352e-09..3.6, t_cross=5.294e-08..3.5311e-07, v_cross=0.2853..0.35532, t_rise_ps=2.1868e-09..2.2312e-09, t_rise_pd=2.9396e-09..3.1467e-09, t_fall_ps=3.0172e-09..3.2188e-09, t_fall_pd=2.2644e-09..2.3033e-09, errors=0, delay_ns=3.2188, cross_v=0.35532
     - drivers: met on the schematic: 0 (at most 0) at ss_bcs
   * - ff_wcs
     - ff_wcs: ps_now=3.1912e-08..3.6, pd_now=3.1912e-08..3.6, t_cross=5.1956e-08..3.5226e-07, v_cross=0.42952..0.43005, t_rise_ps=1.245e-09..1.5233e-09, t_rise_pd=1.7945e-09..2.0732e-09, t_fall_ps=1.8182e-09..2.1001e-09, t_fall_pd=1.2687e-09..1.5503e-09, errors=0, delay_ns=2.1001, cross_v=0.43005
     - drivers: met on the schematic: 0 (at most 0) at ff_wcs

comparator (comparator)
-----------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv: pulse_peak_v=0.32013, pulse_rise_s=1.4731e-08, pulse_fall_s=2.2473e-08, vth_rest_v=0.3, vth_high_v=0.30104, vth_low_v=0.29903, hit_max_v=0.00021143..3.6159, supply_a=-0.00052067, supply_ua=520.67, pulse_peak_mv=320.13, pulse_width_ns=7.7425, kick_mv=1.0427, fire_limit_mv=312.5 | ss_cold_hv temp=125: pulse_peak_v=0.32013, pulse_rise_s=1.473e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30122, vth_low_v=0.29909, hit_max_v=0.00010155..3.6115, supply_a=-0.00050628, supply_ua=506.28, pulse_peak_mv=320.13, pulse_width_ns=7.7453, kick_mv=1.2212, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 312.5 mV (at least 308) at ss_cold_hv; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at ss_cold_hv temp=125
   * - ss_hot_lv
     - ss_hot_lv: pulse_peak_v=0.32013, pulse_rise_s=1.4731e-08, pulse_fall_s=2.2476e-08, vth_rest_v=0.3, vth_high_v=0.30119, vth_low_v=0.29918, hit_max_v=2.5579e-05..3.017, supply_a=-0.00050077, supply_ua=500.77, pulse_peak_mv=320.13, pulse_width_ns=7.7448, kick_mv=1.19, fire_limit_mv=310.94 | ss_hot_lv temp=125: pulse_peak_v=0.32013, pulse_rise_s=1.4731e-08, pulse_fall_s=2.2476e-08, vth_rest_v=0.3, vth_high_v=0.30119, vth_low_v=0.29918, hit_max_v=2.5579e-05..3.017, supply_a=-0.00050077, supply_ua=500.77, pulse_peak_mv=320.13, pulse_width_ns=7.7448, kick_mv=1.19, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 310.938 mV (at least 308) at ss_hot_lv; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at ss_hot_lv temp=125
   * - ff_hot_lv
     - ff_hot_lv: pulse_peak_v=0.32011, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30132, vth_low_v=0.29908, hit_max_v=0.0003017..3.0097, supply_a=-0.00061419, supply_ua=614.19, pulse_peak_mv=320.11, pulse_width_ns=7.7431, kick_mv=1.3232, fire_limit_mv=312.5 | ff_hot_lv temp=125: pulse_peak_v=0.32011, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30132, vth_low_v=0.29908, hit_max_v=0.0003017..3.0097, supply_a=-0.00061419, supply_ua=614.19, pulse_peak_mv=320.11, pulse_width_ns=7.7431, kick_mv=1.3232, fire_limit_mv=312.5
     - comparator_fire: met on the schematic: 312.5 mV (at least 308) at ff_hot_lv; comparator_fire_hot: met on the schematic: 312.5 mV (at least 308) at ff_hot_lv temp=125
   * - ff_cold_hv
     - ff_cold_hv: pulse_peak_v=0.32006, pulse_rise_s=1.4731e-08, pulse_fall_s=2.2473e-08, vth_rest_v=0.3, vth_high_v=0.30113, vth_low_v=0.29891, hit_max_v=0.00030784..3.6082, supply_a=-0.00063921, supply_ua=639.21, pulse_peak_mv=320.06, pulse_width_ns=7.7425, kick_mv=1.132, fire_limit_mv=314.06 | ff_cold_hv temp=125: pulse_peak_v=0.32011, pulse_rise_s=1.4731e-08, pulse_fall_s=2.2474e-08, vth_rest_v=0.3, vth_high_v=0.30135, vth_low_v=0.29899, hit_max_v=0.00055723..3.6056, supply_a=-0.00062079, supply_ua=620.79, pulse_peak_mv=320.11, pulse_width_ns=7.7434, kick_mv=1.347, fire_limit_mv=312.5
     - comparator_fire: met on the schematic: 314.063 mV (at least 308) at ff_cold_hv; comparator_fire_hot: met on the schematic: 312.5 mV (at least 308) at ff_cold_hv temp=125
   * - sf_cold
     - sf_cold: pulse_peak_v=0.32007, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2474e-08, vth_rest_v=0.3, vth_high_v=0.30105, vth_low_v=0.29905, hit_max_v=1.2952e-06..3.0169, supply_a=-0.0005649, supply_ua=564.9, pulse_peak_mv=320.07, pulse_width_ns=7.742, kick_mv=1.0498, fire_limit_mv=314.06 | sf_cold temp=125: pulse_peak_v=0.32013, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30124, vth_low_v=0.2991, hit_max_v=0.0069095..3.0136, supply_a=-0.00055116, supply_ua=551.16, pulse_peak_mv=320.13, pulse_width_ns=7.7435, kick_mv=1.2419, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 314.063 mV (at least 308) at sf_cold; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at sf_cold temp=125
   * - sf_hot
     - sf_hot: pulse_peak_v=0.32013, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30124, vth_low_v=0.2991, hit_max_v=0.0069095..3.0136, supply_a=-0.00055116, supply_ua=551.16, pulse_peak_mv=320.13, pulse_width_ns=7.7435, kick_mv=1.2419, fire_limit_mv=310.94 | sf_hot temp=125: pulse_peak_v=0.32013, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30124, vth_low_v=0.2991, hit_max_v=0.0069095..3.0136, supply_a=-0.00055116, supply_ua=551.16, pulse_peak_mv=320.13, pulse_width_ns=7.7435, kick_mv=1.2419, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 310.938 mV (at least 308) at sf_hot; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at sf_hot temp=125
   * - fs_cold
     - fs_cold: pulse_peak_v=0.32008, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2474e-08, vth_rest_v=0.3, vth_high_v=0.30108, vth_low_v=0.29911, hit_max_v=1.046e-06..3.0165, supply_a=-0.00056688, supply_ua=566.88, pulse_peak_mv=320.08, pulse_width_ns=7.7422, kick_mv=1.084, fire_limit_mv=314.06 | fs_cold temp=125: pulse_peak_v=0.32013, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2476e-08, vth_rest_v=0.3, vth_high_v=0.30127, vth_low_v=0.29916, hit_max_v=0.00084057..3.0123, supply_a=-0.00055254, supply_ua=552.54, pulse_peak_mv=320.13, pulse_width_ns=7.744, kick_mv=1.2687, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 314.063 mV (at least 308) at fs_cold; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at fs_cold temp=125
   * - fs_hot
     - fs_hot: pulse_peak_v=0.32013, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2476e-08, vth_rest_v=0.3, vth_high_v=0.30127, vth_low_v=0.29916, hit_max_v=0.00084057..3.0123, supply_a=-0.00055254, supply_ua=552.54, pulse_peak_mv=320.13, pulse_width_ns=7.744, kick_mv=1.2687, fire_limit_mv=310.94 | fs_hot temp=125: pulse_peak_v=0.32013, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2476e-08, vth_rest_v=0.3, vth_high_v=0.30127, vth_low_v=0.29916, hit_max_v=0.00084057..3.0123, supply_a=-0.00055254, supply_ua=552.54, pulse_peak_mv=320.13, pulse_width_ns=7.744, kick_mv=1.2687, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 310.938 mV (at least 308) at fs_hot; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at fs_hot temp=125
   * - ss_bcs
     - ss_bcs: pulse_peak_v=0.32012, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.3012, vth_low_v=0.29923, hit_max_v=2.9939e-05..3.0202, supply_a=-0.00060941, supply_ua=609.41, pulse_peak_mv=320.12, pulse_width_ns=7.7425, kick_mv=1.1967, fire_limit_mv=312.5 | ss_bcs temp=125: pulse_peak_v=0.32012, pulse_rise_s=1.4732e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.3012, vth_low_v=0.29923, hit_max_v=2.9939e-05..3.0202, supply_a=-0.00060941, supply_ua=609.41, pulse_peak_mv=320.12, pulse_width_ns=7.7425, kick_mv=1.1967, fire_limit_mv=312.5
     - comparator_fire: met on the schematic: 312.5 mV (at least 308) at ss_bcs; comparator_fire_hot: met on the schematic: 312.5 mV (at least 308) at ss_bcs temp=125
   * - ff_wcs
     - ff_wcs: pulse_peak_v=0.32014, pulse_rise_s=1.473e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30134, vth_low_v=0.29894, hit_max_v=0.00062902..3.6043, supply_a=-0.00051059, supply_ua=510.59, pulse_peak_mv=320.14, pulse_width_ns=7.7454, kick_mv=1.3371, fire_limit_mv=310.94 | ff_wcs temp=125: pulse_peak_v=0.32014, pulse_rise_s=1.473e-08, pulse_fall_s=2.2475e-08, vth_rest_v=0.3, vth_high_v=0.30134, vth_low_v=0.29894, hit_max_v=0.00062902..3.6043, supply_a=-0.00051059, supply_ua=510.59, pulse_peak_mv=320.14, pulse_width_ns=7.7454, kick_mv=1.3371, fire_limit_mv=310.94
     - comparator_fire: met on the schematic: 310.938 mV (at least 308) at ff_wcs; comparator_fire_hot: met on the schematic: 310.938 mV (at least 308) at ff_wcs temp=125

comparator_top (comparator at full scale)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv temp=-40: hit_v=2.9039e-12..3.6, vth_v=1.611..1.6111, errors=0 | ss_cold_hv temp=125: hit_v=7.6314e-08..3.6, vth_v=1.6109..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at ss_cold_hv temp=-40; 2 values from 0 to 0
   * - ss_hot_lv
     - ss_hot_lv temp=-40: hit_v=1.9426e-12..3, vth_v=1.611..1.611, errors=0 | ss_hot_lv temp=125: hit_v=7.6646e-08..3, vth_v=1.611..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at ss_hot_lv temp=-40; 2 values from 0 to 0
   * - ff_hot_lv
     - ff_hot_lv temp=-40: hit_v=1.0517e-09..3, vth_v=1.611..1.611, errors=0 | ff_hot_lv temp=125: hit_v=4.2432e-07..3, vth_v=1.6109..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at ff_hot_lv temp=-40; 2 values from 0 to 0
   * - ff_cold_hv
     - ff_cold_hv temp=-40: hit_v=3.6395e-09..3.6, vth_v=1.611..1.6111, errors=0 | ff_cold_hv temp=125: hit_v=4.3887e-07..3.6, vth_v=1.6109..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at ff_cold_hv temp=-40; 2 values from 0 to 0
   * - sf_cold
     - sf_cold temp=-40: hit_v=1.6625e-10..3, vth_v=1.611..1.6111, errors=0 | sf_cold temp=125: hit_v=2.8084e-07..3, vth_v=1.6109..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at sf_cold temp=-40; 2 values from 0 to 0
   * - sf_hot
     - sf_hot temp=-40: hit_v=1.6625e-10..3, vth_v=1.611..1.6111, errors=0 | sf_hot temp=125: hit_v=2.8084e-07..3, vth_v=1.6109..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at sf_hot temp=-40; 2 values from 0 to 0
   * - fs_cold
     - fs_cold temp=-40: hit_v=2.6914e-12..3, vth_v=1.611..1.611, errors=0 | fs_cold temp=125: hit_v=1.0243e-07..3, vth_v=1.611..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at fs_cold temp=-40; 2 values from 0 to 0
   * - fs_hot
     - fs_hot temp=-40: hit_v=2.6914e-12..3, vth_v=1.611..1.611, errors=0 | fs_hot temp=125: hit_v=1.0243e-07..3, vth_v=1.611..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at fs_hot temp=-40; 2 values from 0 to 0
   * - ss_bcs
     - ss_bcs temp=-40: hit_v=1.943e-12..3, vth_v=1.611..1.611, errors=0 | ss_bcs temp=125: hit_v=7.6645e-08..3, vth_v=1.611..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at ss_bcs temp=-40; 2 values from 0 to 0
   * - ff_wcs
     - ff_wcs temp=-40: hit_v=3.6395e-09..3.6, vth_v=1.6109..1.6111, errors=0 | ff_wcs temp=125: hit_v=4.3887e-07..3.6, vth_v=1.6109..1.6111, errors=0
     - comparator_top: met on the schematic: 0 (at most 0) at ff_wcs temp=-40; 2 values from 0 to 0

startup (start-up of the whole channel)
---------------------------------------

Run with ``--at order=0``.

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv order=0.0: final_v=1.6108, fs_error_pct=-0.0094, su_mv=5.028, startup_us=1.268
     - startup: met on the schematic: 1.268 us (at most 20) at ss_cold_hv order=0.0; startup_supply_order: met on the schematic: 1.268 us (at most 20) at ss_cold_hv order=0.0; startup_release: met on the schematic: 5.028 mV (at most 100) at ss_cold_hv order=0.0
   * - ss_hot_lv
     - ss_hot_lv order=0.0: final_v=1.6108, fs_error_pct=-0.0086, su_mv=3.186, startup_us=1.9867
     - startup: met on the schematic: 1.9867 us (at most 20) at ss_hot_lv order=0.0; startup_supply_order: met on the schematic: 1.9867 us (at most 20) at ss_hot_lv order=0.0; startup_release: met on the schematic: 3.186 mV (at most 100) at ss_hot_lv order=0.0
   * - ff_hot_lv
     - ff_hot_lv order=0.0: final_v=1.6108, fs_error_pct=-0.009, su_mv=3.191, startup_us=1.8465
     - startup: met on the schematic: 1.8465 us (at most 20) at ff_hot_lv order=0.0; startup_supply_order: met on the schematic: 1.8465 us (at most 20) at ff_hot_lv order=0.0; startup_release: met on the schematic: 3.191 mV (at most 100) at ff_hot_lv order=0.0
   * - ff_cold_hv
     - ff_cold_hv order=0.0: final_v=1.6108, fs_error_pct=-0.0097, su_mv=4.888, startup_us=1.1898
     - startup: met on the schematic: 1.1898 us (at most 20) at ff_cold_hv order=0.0; startup_supply_order: met on the schematic: 1.1898 us (at most 20) at ff_cold_hv order=0.0; startup_release: met on the schematic: 4.888 mV (at most 100) at ff_cold_hv order=0.0
   * - sf_cold
     - sf_cold order=0.0: final_v=1.6108, fs_error_pct=-0.011, su_mv=3.488, startup_us=1.2473
     - startup: met on the schematic: 1.2473 us (at most 20) at sf_cold order=0.0; startup_supply_order: met on the schematic: 1.2473 us (at most 20) at sf_cold order=0.0; startup_release: met on the schematic: 3.488 mV (at most 100) at sf_cold order=0.0
   * - sf_hot
     - sf_hot order=0.0: final_v=1.6108, fs_error_pct=-0.009, su_mv=3.361, startup_us=1.9315
     - startup: met on the schematic: 1.9315 us (at most 20) at sf_hot order=0.0; startup_supply_order: met on the schematic: 1.9315 us (at most 20) at sf_hot order=0.0; startup_release: met on the schematic: 3.361 mV (at most 100) at sf_hot order=0.0
   * - fs_cold
     - fs_cold order=0.0: final_v=1.6108, fs_error_pct=-0.0105, su_mv=3.158, startup_us=1.2371
     - startup: met on the schematic: 1.2371 us (at most 20) at fs_cold order=0.0; startup_supply_order: met on the schematic: 1.2371 us (at most 20) at fs_cold order=0.0; startup_release: met on the schematic: 3.158 mV (at most 100) at fs_cold order=0.0
   * - fs_hot
     - fs_hot order=0.0: final_v=1.6108, fs_error_pct=-0.0086, su_mv=3.051, startup_us=1.9205
     - startup: met on the schematic: 1.9205 us (at most 20) at fs_hot order=0.0; startup_supply_order: met on the schematic: 1.9205 us (at most 20) at fs_hot order=0.0; startup_release: met on the schematic: 3.051 mV (at most 100) at fs_hot order=0.0
   * - ss_bcs
     - ss_bcs order=0.0: final_v=1.6108, fs_error_pct=-0.01, su_mv=2.837, startup_us=1.7786
     - startup: met on the schematic: 1.7786 us (at most 20) at ss_bcs order=0.0; startup_supply_order: met on the schematic: 1.7786 us (at most 20) at ss_bcs order=0.0; startup_release: met on the schematic: 2.837 mV (at most 100) at ss_bcs order=0.0
   * - ff_wcs
     - ff_wcs order=0.0: final_v=1.6108, fs_error_pct=-0.0066, su_mv=5.324, startup_us=2.0376
     - startup: met on the schematic: 2.0376 us (at most 20) at ff_wcs order=0.0; startup_supply_order: met on the schematic: 2.0376 us (at most 20) at ff_wcs order=0.0; startup_release: met on the schematic: 5.324 mV (at most 100) at ff_wcs order=0.0

settling (DAC path with drivers)
--------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv: final_1023_v=1.6108, final_0_mv=12.499, settle_up_ns=116.49, settle_down_ns=106.64, s_excursion_up_mv=-391.65, s_excursion_down_mv=-309.46, d_excursion_up_mv=-309.19, d_excursion_down_mv=-393.51, vbp_excursion_up_mv=-0.66, vbp_excursion_down_mv=0.68, settle_ns=116.49 | ss_cold_hv temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=137.47, settle_down_ns=133.74, s_excursion_up_mv=389.41, s_excursion_down_mv=-388.22, d_excursion_up_mv=-387.5, d_excursion_down_mv=391.95, vbp_excursion_up_mv=1.36, vbp_excursion_down_mv=1.53, settle_ns=137.47
     - settling: met on the schematic: 116.49 ns (at most 200) at ss_cold_hv; settling_ss_hot: met on the schematic: 137.47 ns (at most 200) at ss_cold_hv temp=125
   * - ss_hot_lv
     - ss_hot_lv: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=136.41, settle_down_ns=137.07, s_excursion_up_mv=387.02, s_excursion_down_mv=-390.31, d_excursion_up_mv=-389.04, d_excursion_down_mv=388.15, vbp_excursion_up_mv=1.38, vbp_excursion_down_mv=1.52, settle_ns=137.07 | ss_hot_lv temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=136.41, settle_down_ns=137.07, s_excursion_up_mv=387.02, s_excursion_down_mv=-390.31, d_excursion_up_mv=-389.04, d_excursion_down_mv=388.15, vbp_excursion_up_mv=1.38, vbp_excursion_down_mv=1.52, settle_ns=137.07
     - settling: met on the schematic: 137.07 ns (at most 200) at ss_hot_lv; settling_ss_hot: met on the schematic: 137.07 ns (at most 200) at ss_hot_lv temp=125
   * - ff_hot_lv
     - ff_hot_lv: final_1023_v=1.6109, final_0_mv=12.501, settle_up_ns=95.58, settle_down_ns=111.06, s_excursion_up_mv=396.94, s_excursion_down_mv=-428.52, d_excursion_up_mv=-435.91, d_excursion_down_mv=398.36, vbp_excursion_up_mv=1.62, vbp_excursion_down_mv=1.74, settle_ns=111.06 | ff_hot_lv temp=125: final_1023_v=1.6109, final_0_mv=12.501, settle_up_ns=95.58, settle_down_ns=111.06, s_excursion_up_mv=396.94, s_excursion_down_mv=-428.52, d_excursion_up_mv=-435.91, d_excursion_down_mv=398.36, vbp_excursion_up_mv=1.62, vbp_excursion_down_mv=1.74, settle_ns=111.06
     - settling: met on the schematic: 111.06 ns (at most 200) at ff_hot_lv; settling_ss_hot: met on the schematic: 111.06 ns (at most 200) at ff_hot_lv temp=125
   * - ff_cold_hv
     - ff_cold_hv: final_1023_v=1.6108, final_0_mv=12.499, settle_up_ns=55.39, settle_down_ns=88.05, s_excursion_up_mv=-423.18, s_excursion_down_mv=-357.02, d_excursion_up_mv=-357.94, d_excursion_down_mv=-426.53, vbp_excursion_up_mv=-0.64, vbp_excursion_down_mv=0.76, settle_ns=88.05 | ff_cold_hv temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=96.11, settle_down_ns=109.47, s_excursion_up_mv=399.31, s_excursion_down_mv=-435.68, d_excursion_up_mv=-436.58, d_excursion_down_mv=401.89, vbp_excursion_up_mv=1.58, vbp_excursion_down_mv=1.74, settle_ns=109.47
     - settling: met on the schematic: 88.05 ns (at most 200) at ff_cold_hv; settling_ss_hot: met on the schematic: 109.47 ns (at most 200) at ff_cold_hv temp=125
   * - sf_cold
     - sf_cold: final_1023_v=1.6108, final_0_mv=12.498, settle_up_ns=87.76, settle_down_ns=99.11, s_excursion_up_mv=349.61, s_excursion_down_mv=-339.22, d_excursion_up_mv=-338.61, d_excursion_down_mv=350.13, vbp_excursion_up_mv=0.5, vbp_excursion_down_mv=0.68, settle_ns=99.11 | sf_cold temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=116.25, settle_down_ns=122.99, s_excursion_up_mv=392, s_excursion_down_mv=-412, d_excursion_up_mv=-415.81, d_excursion_down_mv=393.24, vbp_excursion_up_mv=1.46, vbp_excursion_down_mv=1.59, settle_ns=122.99
     - settling: met on the schematic: 99.11 ns (at most 200) at sf_cold; settling_ss_hot: met on the schematic: 122.99 ns (at most 200) at sf_cold temp=125
   * - sf_hot
     - sf_hot: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=116.25, settle_down_ns=122.99, s_excursion_up_mv=392, s_excursion_down_mv=-412, d_excursion_up_mv=-415.81, d_excursion_down_mv=393.24, vbp_excursion_up_mv=1.46, vbp_excursion_down_mv=1.59, settle_ns=122.99 | sf_hot temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=116.25, settle_down_ns=122.99, s_excursion_up_mv=392, s_excursion_down_mv=-412, d_excursion_up_mv=-415.81, d_excursion_down_mv=393.24, vbp_excursion_up_mv=1.46, vbp_excursion_down_mv=1.59, settle_ns=122.99
     - settling: met on the schematic: 122.99 ns (at most 200) at sf_hot; settling_ss_hot: met on the schematic: 122.99 ns (at most 200) at sf_hot temp=125
   * - fs_cold
     - fs_cold: final_1023_v=1.6108, final_0_mv=12.499, settle_up_ns=84.92, settle_down_ns=100.87, s_excursion_up_mv=349.34, s_excursion_down_mv=-330.16, d_excursion_up_mv=-328.28, d_excursion_down_mv=349.59, vbp_excursion_up_mv=0.51, vbp_excursion_down_mv=0.7, settle_ns=100.87 | fs_cold temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=114.06, settle_down_ns=125.87, s_excursion_up_mv=391.01, s_excursion_down_mv=-406.53, d_excursion_up_mv=-407.69, d_excursion_down_mv=392.27, vbp_excursion_up_mv=1.5, vbp_excursion_down_mv=1.63, settle_ns=125.87
     - settling: met on the schematic: 100.87 ns (at most 200) at fs_cold; settling_ss_hot: met on the schematic: 125.87 ns (at most 200) at fs_cold temp=125
   * - fs_hot
     - fs_hot: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=114.06, settle_down_ns=125.87, s_excursion_up_mv=391.01, s_excursion_down_mv=-406.53, d_excursion_up_mv=-407.69, d_excursion_down_mv=392.27, vbp_excursion_up_mv=1.5, vbp_excursion_down_mv=1.63, settle_ns=125.87 | fs_hot temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=114.06, settle_down_ns=125.87, s_excursion_up_mv=391.01, s_excursion_down_mv=-406.53, d_excursion_up_mv=-407.69, d_excursion_down_mv=392.27, vbp_excursion_up_mv=1.5, vbp_excursion_down_mv=1.63, settle_ns=125.87
     - settling: met on the schematic: 125.87 ns (at most 200) at fs_hot; settling_ss_hot: met on the schematic: 125.87 ns (at most 200) at fs_hot temp=125
   * - ss_bcs
     - ss_bcs: final_1023_v=1.6109, final_0_mv=12.501, settle_up_ns=100.37, settle_down_ns=119.08, s_excursion_up_mv=397.64, s_excursion_down_mv=-423.34, d_excursion_up_mv=-422.83, d_excursion_down_mv=398.79, vbp_excursion_up_mv=1.84, vbp_excursion_down_mv=1.96, settle_ns=119.08 | ss_bcs temp=125: final_1023_v=1.6109, final_0_mv=12.501, settle_up_ns=100.37, settle_down_ns=119.08, s_excursion_up_mv=397.64, s_excursion_down_mv=-423.34, d_excursion_up_mv=-422.83, d_excursion_down_mv=398.79, vbp_excursion_up_mv=1.84, vbp_excursion_down_mv=1.96, settle_ns=119.08
     - settling: met on the schematic: 119.08 ns (at most 200) at ss_bcs; settling_ss_hot: met on the schematic: 119.08 ns (at most 200) at ss_bcs temp=125
   * - ff_wcs
     - ff_wcs: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=132.41, settle_down_ns=124.19, s_excursion_up_mv=388.34, s_excursion_down_mv=-400.28, d_excursion_up_mv=-401.4, d_excursion_down_mv=390.9, vbp_excursion_up_mv=1.21, vbp_excursion_down_mv=1.38, settle_ns=132.41 | ff_wcs temp=125: final_1023_v=1.6109, final_0_mv=12.502, settle_up_ns=132.41, settle_down_ns=124.19, s_excursion_up_mv=388.34, s_excursion_down_mv=-400.28, d_excursion_up_mv=-401.4, d_excursion_down_mv=390.9, vbp_excursion_up_mv=1.21, vbp_excursion_down_mv=1.38, settle_ns=132.41
     - settling: met on the schematic: 132.41 ns (at most 200) at ff_wcs; settling_ss_hot: met on the schematic: 132.41 ns (at most 200) at ff_wcs temp=125

scan (whole channel at N = 8)
-----------------------------

Run with ``--at pe=8``.

.. list-table::
   :header-rows: 1

   * - corner
     - figures
     - rows
   * - ss_cold_hv
     - ss_cold_hv pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.97, sig_peak_mv=318.92, kick_mv=1.01, errors=0 | ss_cold_hv lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.79, sig_peak_mv=318.93, kick_mv=0.956, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at ss_cold_hv pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at ss_cold_hv pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at ss_cold_hv lsb_high=5 pe=8.0
   * - ss_hot_lv
     - ss_hot_lv pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.98, sig_peak_mv=318.96, kick_mv=1.159, errors=0 | ss_hot_lv lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.8, sig_peak_mv=318.96, kick_mv=1.117, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at ss_hot_lv pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at ss_hot_lv pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at ss_hot_lv lsb_high=5 pe=8.0
   * - ff_hot_lv
     - ff_hot_lv pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.98, sig_peak_mv=318.93, kick_mv=1.26, errors=0 | ff_hot_lv lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.79, sig_peak_mv=318.97, kick_mv=1.214, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at ff_hot_lv pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at ff_hot_lv pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at ff_hot_lv lsb_high=5 pe=8.0
   * - ff_cold_hv
     - ff_cold_hv pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.97, sig_peak_mv=318.81, kick_mv=1.072, errors=0 | ff_cold_hv lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.78, sig_peak_mv=318.92, kick_mv=-1.061, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at ff_cold_hv pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at ff_cold_hv pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at ff_cold_hv lsb_high=5 pe=8.0
   * - sf_cold
     - sf_cold pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.97, sig_peak_mv=318.86, kick_mv=1.008, errors=0 | sf_cold lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.78, sig_peak_mv=318.89, kick_mv=0.954, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at sf_cold pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at sf_cold pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at sf_cold lsb_high=5 pe=8.0
   * - sf_hot
     - sf_hot pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.98, sig_peak_mv=318.94, kick_mv=1.196, errors=0 | sf_hot lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.79, sig_peak_mv=318.95, kick_mv=1.153, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at sf_hot pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at sf_hot pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at sf_hot lsb_high=5 pe=8.0
   * - fs_cold
     - fs_cold pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.97, sig_peak_mv=318.89, kick_mv=1.042, errors=0 | fs_cold lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.78, sig_peak_mv=318.91, kick_mv=0.984, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at fs_cold pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at fs_cold pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at fs_cold lsb_high=5 pe=8.0
   * - fs_hot
     - fs_hot pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.98, sig_peak_mv=318.97, kick_mv=1.221, errors=0 | fs_hot lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.79, sig_peak_mv=318.99, kick_mv=1.178, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at fs_hot pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at fs_hot pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at fs_hot lsb_high=5 pe=8.0
   * - ss_bcs
     - ss_bcs pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.97, sig_peak_mv=318.93, kick_mv=1.14, errors=0 | ss_bcs lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.79, sig_peak_mv=318.96, kick_mv=1.103, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at ss_bcs pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at ss_bcs pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at ss_bcs lsb_high=5 pe=8.0
   * - ff_wcs
     - ff_wcs pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=299.99, sig_peak_mv=318.98, kick_mv=1.301, errors=0 | ff_wcs lsb_high=5 pe=8.0: fired_n=1, fired_n_minus_1=0, vth_mv=307.8, sig_peak_mv=319.01, kick_mv=1.249, errors=0
     - threshold_scan: met on the schematic: 0 (at most 0) at ff_wcs pe=8.0; channel_tt: met on the schematic: 0 (at most 0) at ff_wcs pe=8.0; scan_code_high: met on the schematic: 0 (at most 0) at ff_wcs lsb_high=5 pe=8.0

Misses
------

None.
