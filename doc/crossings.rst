Crossings
=========

The specification's corners leave out some combinations of its ranges. The shortest bench of
each block (ota, loop, comparator, phases, bias, step) was run once at each of the crossings
below, on the netlists that signoff/mimtally.toml simulates (the extracted core where it is
drawn), without mismatch samples. This file is written by scripts/crossings_table.py from
the tables of ``make crossings``; edit the script, not the file.

105 row results, 0 not met.

.. csv-table::
   :header: bench, row, crossing, value (limit), status

   step, disc, "ss, 1.62 V, -40 C, res and cap low", "0.7481 % (at most 2)", met
   loop, pm, "ss, 1.62 V, -40 C, res and cap low", "78.324 deg (at least 55)", met
   loop, pm_reset, "ss, 1.62 V, -40 C, res and cap low", "52.744 deg (at least 45)", met
   ota, ota_gain, "ss, 1.62 V, -40 C, res and cap low", "88.662 dB (at least 80)", met
   ota, ota_offset, "ss, 1.62 V, -40 C, res and cap low", "0.035949 mV (at most 2.4)", met
   loop, loop_bw, "ss, 1.62 V, -40 C, res and cap low", "12.033 MHz (at least 7)", met
   loop, reset_switch, "ss, 1.62 V, -40 C, res and cap low", "239.7 ohm (at most 300)", met
   step, strobe_margin, "ss, 1.62 V, -40 C, res and cap low", "14.187 ns (at least 5)", met
   step, window_margin, "ss, 1.62 V, -40 C, res and cap low", "25.614 ns (at least 10)", met
   phases, non_overlap, "ss, 1.62 V, -40 C, res and cap low", "8.6 ns (at least 3)", met
   phases, phase_overlap, "ss, 1.62 V, -40 C, res and cap low", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ss, 1.62 V, -40 C, res and cap low", "1.4808 ns (at most 20)", met
   comparator, comparator_kick, "ss, 1.62 V, -40 C, res and cap low", "3.8942 mV (at most 10)", met
   comparator, comparator_offset, "ss, 1.62 V, -40 C, res and cap low", "0.054932 mV (at most 20)", met
   bias, bias_settle, "ss, 1.62 V, -40 C, res and cap low", "0.488 us (at most 1)", met
   step, disc, "ss, 1.62 V, 125 C, res and cap low", "0.6813 % (at most 2)", met
   loop, pm, "ss, 1.62 V, 125 C, res and cap low", "70.748 deg (at least 55)", met
   loop, pm_reset, "ss, 1.62 V, 125 C, res and cap low", "46.964 deg (at least 45)", met
   ota, ota_gain, "ss, 1.62 V, 125 C, res and cap low", "86.344 dB (at least 80)", met
   ota, ota_offset, "ss, 1.62 V, 125 C, res and cap low", "0.0744 mV (at most 2.4)", met
   loop, loop_bw, "ss, 1.62 V, 125 C, res and cap low", "7.3186 MHz (at least 7)", met
   loop, reset_switch, "ss, 1.62 V, 125 C, res and cap low", "124.66 ohm (at most 300)", met
   step, strobe_margin, "ss, 1.62 V, 125 C, res and cap low", "15.684 ns (at least 5)", met
   step, window_margin, "ss, 1.62 V, 125 C, res and cap low", "28.184 ns (at least 10)", met
   phases, non_overlap, "ss, 1.62 V, 125 C, res and cap low", "9.41 ns (at least 3)", met
   phases, phase_overlap, "ss, 1.62 V, 125 C, res and cap low", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ss, 1.62 V, 125 C, res and cap low", "1.2854 ns (at most 20)", met
   comparator, comparator_kick, "ss, 1.62 V, 125 C, res and cap low", "5.8439 mV (at most 10)", met
   comparator, comparator_offset, "ss, 1.62 V, 125 C, res and cap low", "0.042725 mV (at most 20)", met
   bias, bias_settle, "ss, 1.62 V, 125 C, res and cap low", "0.556 us (at most 1)", met
   step, disc, "ff, 1.62 V, 125 C", "0.2966 % (at most 2)", met
   loop, pm, "ff, 1.62 V, 125 C", "76.062 deg (at least 55)", met
   loop, pm_reset, "ff, 1.62 V, 125 C", "58.785 deg (at least 45)", met
   ota, ota_gain, "ff, 1.62 V, 125 C", "80.163 dB (at least 80)", met
   ota, ota_offset, "ff, 1.62 V, 125 C", "0.083536 mV (at most 2.4)", met
   loop, loop_bw, "ff, 1.62 V, 125 C", "7.2315 MHz (at least 7)", met
   loop, reset_switch, "ff, 1.62 V, 125 C", "68.567 ohm (at most 300)", met
   step, strobe_margin, "ff, 1.62 V, 125 C", "12.412 ns (at least 5)", met
   step, window_margin, "ff, 1.62 V, 125 C", "22.411 ns (at least 10)", met
   phases, non_overlap, "ff, 1.62 V, 125 C", "7.41 ns (at least 3)", met
   phases, phase_overlap, "ff, 1.62 V, 125 C", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ff, 1.62 V, 125 C", "0.93184 ns (at most 20)", met
   comparator, comparator_kick, "ff, 1.62 V, 125 C", "3.8547 mV (at most 10)", met
   comparator, comparator_offset, "ff, 1.62 V, 125 C", "0.042725 mV (at most 20)", met
   bias, bias_settle, "ff, 1.62 V, 125 C", "0.54 us (at most 1)", met
   step, disc, "ff, 1.98 V, -40 C", "0.1038 % (at most 2)", met
   loop, pm, "ff, 1.98 V, -40 C", "83.876 deg (at least 55)", met
   loop, pm_reset, "ff, 1.98 V, -40 C", "58.969 deg (at least 45)", met
   ota, ota_gain, "ff, 1.98 V, -40 C", "89.532 dB (at least 80)", met
   ota, ota_offset, "ff, 1.98 V, -40 C", "0.002317 mV (at most 2.4)", met
   loop, loop_bw, "ff, 1.98 V, -40 C", "10.82 MHz (at least 7)", met
   loop, reset_switch, "ff, 1.98 V, -40 C", "19.079 ohm (at most 300)", met
   step, strobe_margin, "ff, 1.98 V, -40 C", "6.463 ns (at least 5)", met
   step, window_margin, "ff, 1.98 V, -40 C", "11.885 ns (at least 10)", met
   phases, non_overlap, "ff, 1.98 V, -40 C", "3.87 ns (at least 3)", met
   phases, phase_overlap, "ff, 1.98 V, -40 C", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ff, 1.98 V, -40 C", "0.56717 ns (at most 20)", met
   comparator, comparator_kick, "ff, 1.98 V, -40 C", "3.7005 mV (at most 10)", met
   comparator, comparator_offset, "ff, 1.98 V, -40 C", "0.079346 mV (at most 20)", met
   bias, bias_settle, "ff, 1.98 V, -40 C", "0.472 us (at most 1)", met
   step, disc, "ff, 1.98 V, 125 C, res and cap high", "0.4709 % (at most 2)", met
   loop, pm, "ff, 1.98 V, 125 C, res and cap high", "82.341 deg (at least 55)", met
   loop, pm_reset, "ff, 1.98 V, 125 C, res and cap high", "64.578 deg (at least 45)", met
   ota, ota_gain, "ff, 1.98 V, 125 C, res and cap high", "80.926 dB (at least 80)", met
   ota, ota_offset, "ff, 1.98 V, 125 C, res and cap high", "0.052008 mV (at most 2.4)", met
   loop, loop_bw, "ff, 1.98 V, 125 C, res and cap high", "7.2217 MHz (at least 7)", met
   loop, reset_switch, "ff, 1.98 V, 125 C, res and cap high", "29.118 ohm (at most 300)", met
   step, strobe_margin, "ff, 1.98 V, 125 C, res and cap high", "8.713 ns (at least 5)", met
   step, window_margin, "ff, 1.98 V, 125 C, res and cap high", "15.863 ns (at least 10)", met
   phases, non_overlap, "ff, 1.98 V, 125 C, res and cap high", "5.19 ns (at least 3)", met
   phases, phase_overlap, "ff, 1.98 V, 125 C, res and cap high", "0 pairs (at most 0)", met
   comparator, comparator_delay, "ff, 1.98 V, 125 C, res and cap high", "0.64602 ns (at most 20)", met
   comparator, comparator_kick, "ff, 1.98 V, 125 C, res and cap high", "1.837 mV (at most 10)", met
   comparator, comparator_offset, "ff, 1.98 V, 125 C, res and cap high", "0.079346 mV (at most 20)", met
   bias, bias_settle, "ff, 1.98 V, 125 C, res and cap high", "0.539 us (at most 1)", met
   step, disc, "tt, 1.8 V, 27 C, res and cap high", "0.4553 % (at most 2)", met
   loop, pm, "tt, 1.8 V, 27 C, res and cap high", "87.889 deg (at least 55)", met
   loop, pm_reset, "tt, 1.8 V, 27 C, res and cap high", "60.134 deg (at least 45)", met
   ota, ota_gain, "tt, 1.8 V, 27 C, res and cap high", "88.842 dB (at least 80)", met
   ota, ota_offset, "tt, 1.8 V, 27 C, res and cap high", "0.025812 mV (at most 2.4)", met
   loop, loop_bw, "tt, 1.8 V, 27 C, res and cap high", "9.1815 MHz (at least 7)", met
   loop, reset_switch, "tt, 1.8 V, 27 C, res and cap high", "45.459 ohm (at most 300)", met
   step, strobe_margin, "tt, 1.8 V, 27 C, res and cap high", "10.144 ns (at least 5)", met
   step, window_margin, "tt, 1.8 V, 27 C, res and cap high", "18.446 ns (at least 10)", met
   phases, non_overlap, "tt, 1.8 V, 27 C, res and cap high", "6.04 ns (at least 3)", met
   phases, phase_overlap, "tt, 1.8 V, 27 C, res and cap high", "0 pairs (at most 0)", met
   comparator, comparator_delay, "tt, 1.8 V, 27 C, res and cap high", "0.86702 ns (at most 20)", met
   comparator, comparator_kick, "tt, 1.8 V, 27 C, res and cap high", "3.7508 mV (at most 10)", met
   comparator, comparator_offset, "tt, 1.8 V, 27 C, res and cap high", "0.054932 mV (at most 20)", met
   bias, bias_settle, "tt, 1.8 V, 27 C, res and cap high", "0.504 us (at most 1)", met
   step, disc, "tt, 1.8 V, 27 C, res and cap low", "0.6813 % (at most 2)", met
   loop, pm, "tt, 1.8 V, 27 C, res and cap low", "73.407 deg (at least 55)", met
   loop, pm_reset, "tt, 1.8 V, 27 C, res and cap low", "52.402 deg (at least 45)", met
   ota, ota_gain, "tt, 1.8 V, 27 C, res and cap low", "88.842 dB (at least 80)", met
   ota, ota_offset, "tt, 1.8 V, 27 C, res and cap low", "0.025812 mV (at most 2.4)", met
   loop, loop_bw, "tt, 1.8 V, 27 C, res and cap low", "9.0666 MHz (at least 7)", met
   loop, reset_switch, "tt, 1.8 V, 27 C, res and cap low", "45.459 ohm (at most 300)", met
   step, strobe_margin, "tt, 1.8 V, 27 C, res and cap low", "10.142 ns (at least 5)", met
   step, window_margin, "tt, 1.8 V, 27 C, res and cap low", "18.444 ns (at least 10)", met
   phases, non_overlap, "tt, 1.8 V, 27 C, res and cap low", "6.04 ns (at least 3)", met
   phases, phase_overlap, "tt, 1.8 V, 27 C, res and cap low", "0 pairs (at most 0)", met
   comparator, comparator_delay, "tt, 1.8 V, 27 C, res and cap low", "0.86702 ns (at most 20)", met
   comparator, comparator_kick, "tt, 1.8 V, 27 C, res and cap low", "3.7508 mV (at most 10)", met
   comparator, comparator_offset, "tt, 1.8 V, 27 C, res and cap low", "0.054932 mV (at most 20)", met
   bias, bias_settle, "tt, 1.8 V, 27 C, res and cap low", "0.504 us (at most 1)", met
