Crossings
=========

The specification's corners leave out some combinations of its ranges. The shortest bench of
each block (ota, loop, comparator, phases, bias, step) was run once at each of the crossings
below, on the netlists that signoff/mimtally.toml simulates (the extracted core where it is
drawn), without mismatch samples. This file is written by scripts/crossings_table.py from
the tables of ``make crossings``; edit the script, not the file.

140 row results, 5 not met. Every row that is not met here stands in
signoff/pending with its reason.

.. csv-table::
   :header: bench, row, crossing, value (limit), status

   step, disc, "ss, 1.62 V, -40 C, res and cap low", "0.096 % (at most 2)", met
   loop, pm, "ss, 1.62 V, -40 C, res and cap low", "77.905 deg (at least 55)", met
   loop, pm_reset, "ss, 1.62 V, -40 C, res and cap low", "52.084 deg (at least 45)", met
   ota, ota_gain, "ss, 1.62 V, -40 C, res and cap low", "78.913 dB (at least 80)", missed
   ota, ota_offset, "ss, 1.62 V, -40 C, res and cap low", "0.035949 mV (at most 2.4)", met
   loop, loop_bw, "ss, 1.62 V, -40 C, res and cap low", "12.127 MHz (at least 7)", met
   step, settle, "ss, 1.62 V, -40 C, res and cap low", "0.001417 % (at most 0.05)", met
   loop, pm_iref, "ss, 1.62 V, -40 C, res and cap low", "76.21 deg (at least 55)", met
   loop, pm_reset_iref, "ss, 1.62 V, -40 C, res and cap low", "51.252 deg (at least 45)", met
   step, disc_iref, "ss, 1.62 V, -40 C, res and cap low", "0.1102 % (at most 2)", met
   step, settle_iref, "ss, 1.62 V, -40 C, res and cap low", "0.001293 % (at most 0.05)", met
   loop, reset_switch, "ss, 1.62 V, -40 C, res and cap low", "239.7 ohm (at most 300)", met
   step, strobe_margin, "ss, 1.62 V, -40 C, res and cap low", "14.202 ns (at least 5)", met
   step, window_margin, "ss, 1.62 V, -40 C, res and cap low", "25.64 ns (at least 10)", met
   phases, non_overlap, "ss, 1.62 V, -40 C, res and cap low", "8.6 ns (at least 3)", met
   phases, phase_overlap, "ss, 1.62 V, -40 C, res and cap low", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ss, 1.62 V, -40 C, res and cap low", "1.4808 ns (at most 20)", met
   comparator, comparator_kick, "ss, 1.62 V, -40 C, res and cap low", "3.8942 mV (at most 10)", met
   comparator, comparator_offset, "ss, 1.62 V, -40 C, res and cap low", "0.054932 mV (at most 20)", met
   bias, bias_settle, "ss, 1.62 V, -40 C, res and cap low", "0.488 us (at most 1)", met
   step, disc, "ss, 1.62 V, 125 C, res and cap low", "0.0433 % (at most 2)", met
   loop, pm, "ss, 1.62 V, 125 C, res and cap low", "70.251 deg (at least 55)", met
   loop, pm_reset, "ss, 1.62 V, 125 C, res and cap low", "46.295 deg (at least 45)", met
   ota, ota_gain, "ss, 1.62 V, 125 C, res and cap low", "69.457 dB (at least 80)", missed
   ota, ota_offset, "ss, 1.62 V, 125 C, res and cap low", "0.0744 mV (at most 2.4)", met
   loop, loop_bw, "ss, 1.62 V, 125 C, res and cap low", "7.327 MHz (at least 7)", met
   step, settle, "ss, 1.62 V, 125 C, res and cap low", "0.000432 % (at most 0.05)", met
   loop, pm_iref, "ss, 1.62 V, 125 C, res and cap low", "69.002 deg (at least 55)", met
   loop, pm_reset_iref, "ss, 1.62 V, 125 C, res and cap low", "44.154 deg (at least 45)", missed on the schematic
   step, disc_iref, "ss, 1.62 V, 125 C, res and cap low", "0.0751 % (at most 2)", met
   step, settle_iref, "ss, 1.62 V, 125 C, res and cap low", "0.002151 % (at most 0.05)", met
   loop, reset_switch, "ss, 1.62 V, 125 C, res and cap low", "124.66 ohm (at most 300)", met
   step, strobe_margin, "ss, 1.62 V, 125 C, res and cap low", "15.686 ns (at least 5)", met
   step, window_margin, "ss, 1.62 V, 125 C, res and cap low", "28.184 ns (at least 10)", met
   phases, non_overlap, "ss, 1.62 V, 125 C, res and cap low", "9.41 ns (at least 3)", met
   phases, phase_overlap, "ss, 1.62 V, 125 C, res and cap low", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ss, 1.62 V, 125 C, res and cap low", "1.2854 ns (at most 20)", met
   comparator, comparator_kick, "ss, 1.62 V, 125 C, res and cap low", "5.8439 mV (at most 10)", met
   comparator, comparator_offset, "ss, 1.62 V, 125 C, res and cap low", "0.042725 mV (at most 20)", met
   bias, bias_settle, "ss, 1.62 V, 125 C, res and cap low", "0.556 us (at most 1)", met
   step, disc, "ff, 1.62 V, 125 C", "0.1476 % (at most 2)", met
   loop, pm, "ff, 1.62 V, 125 C", "75.66 deg (at least 55)", met
   loop, pm_reset, "ff, 1.62 V, 125 C", "58.047 deg (at least 45)", met
   ota, ota_gain, "ff, 1.62 V, 125 C", "63.462 dB (at least 80)", missed
   ota, ota_offset, "ff, 1.62 V, 125 C", "0.083536 mV (at most 2.4)", met
   loop, loop_bw, "ff, 1.62 V, 125 C", "7.1886 MHz (at least 7)", met
   step, settle, "ff, 1.62 V, 125 C", "0.003001 % (at most 0.05)", met
   loop, pm_iref, "ff, 1.62 V, 125 C", "73.631 deg (at least 55)", met
   loop, pm_reset_iref, "ff, 1.62 V, 125 C", "56.085 deg (at least 45)", met
   step, disc_iref, "ff, 1.62 V, 125 C", "0.1806 % (at most 2)", met
   step, settle_iref, "ff, 1.62 V, 125 C", "0.006126 % (at most 0.05)", met
   loop, reset_switch, "ff, 1.62 V, 125 C", "68.567 ohm (at most 300)", met
   step, strobe_margin, "ff, 1.62 V, 125 C", "12.412 ns (at least 5)", met
   step, window_margin, "ff, 1.62 V, 125 C", "22.411 ns (at least 10)", met
   phases, non_overlap, "ff, 1.62 V, 125 C", "7.41 ns (at least 3)", met
   phases, phase_overlap, "ff, 1.62 V, 125 C", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ff, 1.62 V, 125 C", "0.93184 ns (at most 20)", met
   comparator, comparator_kick, "ff, 1.62 V, 125 C", "3.8547 mV (at most 10)", met
   comparator, comparator_offset, "ff, 1.62 V, 125 C", "0.042725 mV (at most 20)", met
   bias, bias_settle, "ff, 1.62 V, 125 C", "0.54 us (at most 1)", met
   step, disc, "ff, 1.98 V, -40 C", "0.0896 % (at most 2)", met
   loop, pm, "ff, 1.98 V, -40 C", "83.507 deg (at least 55)", met
   loop, pm_reset, "ff, 1.98 V, -40 C", "58.526 deg (at least 45)", met
   ota, ota_gain, "ff, 1.98 V, -40 C", "88.45 dB (at least 80)", met
   ota, ota_offset, "ff, 1.98 V, -40 C", "0.002317 mV (at most 2.4)", met
   loop, loop_bw, "ff, 1.98 V, -40 C", "10.746 MHz (at least 7)", met
   step, settle, "ff, 1.98 V, -40 C", "0.000402 % (at most 0.05)", met
   loop, pm_iref, "ff, 1.98 V, -40 C", "81.542 deg (at least 55)", met
   loop, pm_reset_iref, "ff, 1.98 V, -40 C", "55.944 deg (at least 45)", met
   step, disc_iref, "ff, 1.98 V, -40 C", "0.1086 % (at most 2)", met
   step, settle_iref, "ff, 1.98 V, -40 C", "0.001081 % (at most 0.05)", met
   loop, reset_switch, "ff, 1.98 V, -40 C", "19.079 ohm (at most 300)", met
   step, strobe_margin, "ff, 1.98 V, -40 C", "6.462 ns (at least 5)", met
   step, window_margin, "ff, 1.98 V, -40 C", "11.886 ns (at least 10)", met
   phases, non_overlap, "ff, 1.98 V, -40 C", "3.87 ns (at least 3)", met
   phases, phase_overlap, "ff, 1.98 V, -40 C", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ff, 1.98 V, -40 C", "0.56717 ns (at most 20)", met
   comparator, comparator_kick, "ff, 1.98 V, -40 C", "3.7005 mV (at most 10)", met
   comparator, comparator_offset, "ff, 1.98 V, -40 C", "0.079346 mV (at most 20)", met
   bias, bias_settle, "ff, 1.98 V, -40 C", "0.472 us (at most 1)", met
   step, disc, "ff, 1.98 V, 125 C, res and cap high", "0.0923 % (at most 2)", met
   loop, pm, "ff, 1.98 V, 125 C, res and cap high", "82.004 deg (at least 55)", met
   loop, pm_reset, "ff, 1.98 V, 125 C, res and cap high", "63.924 deg (at least 45)", met
   ota, ota_gain, "ff, 1.98 V, 125 C, res and cap high", "79.739 dB (at least 80)", missed
   ota, ota_offset, "ff, 1.98 V, 125 C, res and cap high", "0.052008 mV (at most 2.4)", met
   loop, loop_bw, "ff, 1.98 V, 125 C, res and cap high", "7.1826 MHz (at least 7)", met
   step, settle, "ff, 1.98 V, 125 C, res and cap high", "0.001822 % (at most 0.05)", met
   loop, pm_iref, "ff, 1.98 V, 125 C, res and cap high", "80.112 deg (at least 55)", met
   loop, pm_reset_iref, "ff, 1.98 V, 125 C, res and cap high", "63.365 deg (at least 45)", met
   step, disc_iref, "ff, 1.98 V, 125 C, res and cap high", "0.1151 % (at most 2)", met
   step, settle_iref, "ff, 1.98 V, 125 C, res and cap high", "0.003927 % (at most 0.05)", met
   loop, reset_switch, "ff, 1.98 V, 125 C, res and cap high", "29.118 ohm (at most 300)", met
   step, strobe_margin, "ff, 1.98 V, 125 C, res and cap high", "8.711 ns (at least 5)", met
   step, window_margin, "ff, 1.98 V, 125 C, res and cap high", "15.868 ns (at least 10)", met
   phases, non_overlap, "ff, 1.98 V, 125 C, res and cap high", "5.19 ns (at least 3)", met
   phases, phase_overlap, "ff, 1.98 V, 125 C, res and cap high", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ff, 1.98 V, 125 C, res and cap high", "0.64602 ns (at most 20)", met
   comparator, comparator_kick, "ff, 1.98 V, 125 C, res and cap high", "1.837 mV (at most 10)", met
   comparator, comparator_offset, "ff, 1.98 V, 125 C, res and cap high", "0.079346 mV (at most 20)", met
   bias, bias_settle, "ff, 1.98 V, 125 C, res and cap high", "0.539 us (at most 1)", met
   step, disc, "tt, 1.8 V, 27 C, res and cap high", "0.0734 % (at most 2)", met
   loop, pm, "tt, 1.8 V, 27 C, res and cap high", "87.533 deg (at least 55)", met
   loop, pm_reset, "tt, 1.8 V, 27 C, res and cap high", "59.772 deg (at least 45)", met
   ota, ota_gain, "tt, 1.8 V, 27 C, res and cap high", "85.418 dB (at least 80)", met
   ota, ota_offset, "tt, 1.8 V, 27 C, res and cap high", "0.025812 mV (at most 2.4)", met
   loop, loop_bw, "tt, 1.8 V, 27 C, res and cap high", "9.1561 MHz (at least 7)", met
   step, settle, "tt, 1.8 V, 27 C, res and cap high", "0.000916 % (at most 0.05)", met
   loop, pm_iref, "tt, 1.8 V, 27 C, res and cap high", "84.922 deg (at least 55)", met
   loop, pm_reset_iref, "tt, 1.8 V, 27 C, res and cap high", "56.771 deg (at least 45)", met
   step, disc_iref, "tt, 1.8 V, 27 C, res and cap high", "0.0942 % (at most 2)", met
   step, settle_iref, "tt, 1.8 V, 27 C, res and cap high", "0.000799 % (at most 0.05)", met
   loop, reset_switch, "tt, 1.8 V, 27 C, res and cap high", "45.459 ohm (at most 300)", met
   step, strobe_margin, "tt, 1.8 V, 27 C, res and cap high", "10.139 ns (at least 5)", met
   step, window_margin, "tt, 1.8 V, 27 C, res and cap high", "18.441 ns (at least 10)", met
   phases, non_overlap, "tt, 1.8 V, 27 C, res and cap high", "6.04 ns (at least 3)", met
   phases, phase_overlap, "tt, 1.8 V, 27 C, res and cap high", "0 pairs (at most 0)", met
   comparator, comparator_delay, "tt, 1.8 V, 27 C, res and cap high", "0.86702 ns (at most 20)", met
   comparator, comparator_kick, "tt, 1.8 V, 27 C, res and cap high", "3.7508 mV (at most 10)", met
   comparator, comparator_offset, "tt, 1.8 V, 27 C, res and cap high", "0.054932 mV (at most 20)", met
   bias, bias_settle, "tt, 1.8 V, 27 C, res and cap high", "0.504 us (at most 1)", met
   step, disc, "tt, 1.8 V, 27 C, res and cap low", "0.0562 % (at most 2)", met
   loop, pm, "tt, 1.8 V, 27 C, res and cap low", "72.977 deg (at least 55)", met
   loop, pm_reset, "tt, 1.8 V, 27 C, res and cap low", "51.703 deg (at least 45)", met
   ota, ota_gain, "tt, 1.8 V, 27 C, res and cap low", "85.418 dB (at least 80)", met
   ota, ota_offset, "tt, 1.8 V, 27 C, res and cap low", "0.025812 mV (at most 2.4)", met
   loop, loop_bw, "tt, 1.8 V, 27 C, res and cap low", "9.0179 MHz (at least 7)", met
   step, settle, "tt, 1.8 V, 27 C, res and cap low", "0.000485 % (at most 0.05)", met
   loop, pm_iref, "tt, 1.8 V, 27 C, res and cap low", "71.293 deg (at least 55)", met
   loop, pm_reset_iref, "tt, 1.8 V, 27 C, res and cap low", "49.701 deg (at least 45)", met
   step, disc_iref, "tt, 1.8 V, 27 C, res and cap low", "0.0775 % (at most 2)", met
   step, settle_iref, "tt, 1.8 V, 27 C, res and cap low", "0.00129 % (at most 0.05)", met
   loop, reset_switch, "tt, 1.8 V, 27 C, res and cap low", "45.459 ohm (at most 300)", met
   step, strobe_margin, "tt, 1.8 V, 27 C, res and cap low", "10.137 ns (at least 5)", met
   step, window_margin, "tt, 1.8 V, 27 C, res and cap low", "18.448 ns (at least 10)", met
   phases, non_overlap, "tt, 1.8 V, 27 C, res and cap low", "6.04 ns (at least 3)", met
   phases, phase_overlap, "tt, 1.8 V, 27 C, res and cap low", "0 pairs (at most 0)", met
   comparator, comparator_delay, "tt, 1.8 V, 27 C, res and cap low", "0.86702 ns (at most 20)", met
   comparator, comparator_kick, "tt, 1.8 V, 27 C, res and cap low", "3.7508 mV (at most 10)", met
   comparator, comparator_offset, "tt, 1.8 V, 27 C, res and cap low", "0.054932 mV (at most 20)", met
   bias, bias_settle, "tt, 1.8 V, 27 C, res and cap low", "0.504 us (at most 1)", met

Capacitor skew
--------------

The packet ratio must hold at every capacitor skew. The step bench ran at tt in the same
``make crossings`` run, beside the two crossings that move only the resistors and
capacitors, and disc must stay within 0.3 points of its value at tt.

.. csv-table::
   :header: corner, disc (%), difference (points), status

   tt, 0.0663, , 
   tt_low_rc, 0.0562, -0.0101, within 0.3
   tt_high_rc, 0.0734, +0.0071, within 0.3
