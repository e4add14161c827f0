Crossing runs
=============

The sign-off corners tie the passives to the MOS skew and the supply to the temperature. The crossing runs take the block benches to four cases outside those corners, once and outside CI, with the limits of the sign-off rows of the same names. Each block is covered by its shortest bench: opamp_core, integrator1, integrator2, bias and comparator by ``loop_gain`` and ``cm_loop``, the comparator by ``decision``, the integrators by ``settling``, and bias, sequencer and phasegen by ``wakeup``.

You rerun every case with ``make crossings``, which rewrites this page. The cases and the cells are declared in ``benches/crossings/crossings.toml``, which is kept out of ``signoff/`` so that ``make signoff`` does not pick it up. The script stops before any simulation when that file no longer has the views, benches and limits of ``signoff/modulator.toml``. A bench that does not run is entered as failed, never skipped.

.. list-table:: Crossing cases
   :header-rows: 1
   :widths: 22 6 8 8 8 48

   * - Case
     - MOS
     - Supply
     - Temperature
     - res, cap
     - Why
   * - ss_1p08V_0C_typ_rc
     - ss
     - 1.08 V
     - 0 C
     - typical
     - Slow MOS at the cold low-supply corner with typical passives, which the sign-off ties to wcs.
   * - ff_1p08V_70C
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - Fast, hot MOS at the lowest supply. Differs from ff_1p32V_70C in the supply alone.
   * - ss_1p08V_0C_bcs_rc
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - Slow MOS against fast passives. The supply and temperature of ss_1p08V_0C are kept because they are the worst ones for the slow MOS (decision, settling, headroom), so the case differs from that corner in res and cap alone.
   * - ff_1p32V_70C_wcs_rc
     - ff
     - 1.32 V
     - 70 C
     - wcs
     - Fast MOS against slow passives. The supply and temperature of ff_1p32V_70C are kept because they are the worst ones for the fast MOS (phase margin of pair A, switch leakage), so the case differs from that corner in res and cap alone.

Results
-------

60 of 60 entries are met. The logs are in ``build/crossings/`` and each run folder is ``build/signoff/h_runs_crossings_CASE_BENCH``.

.. list-table:: Results
   :header-rows: 1
   :widths: 22 10 18 12 14 8 16

   * - Case
     - Bench
     - Figure
     - Value
     - Limit
     - Met
     - Circuit
   * - ss_1p08V_0C_typ_rc
     - decision
     - ``t_decide_ns``
     - 4.46 ns
     - at most 20 ns
     - yes
     - schematic
   * - ss_1p08V_0C_typ_rc
     - decision
     - ``y_ok``
     - 1
     - at least 1
     - yes
     - schematic
   * - ss_1p08V_0C_typ_rc
     - loop_gain
     - ``pm_a_deg``
     - 87.92 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - loop_gain
     - ``pm_b_deg``
     - 85.74 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - cm_loop
     - ``pm_cm_a_deg``
     - 131.4 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - cm_loop
     - ``pm_cm_b_deg``
     - 140 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - settling
     - ``t_settle_a_us``
     - 4.138 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - settling
     - ``t_settle_b_us``
     - 3.021 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - settling
     - ``v_sum_min_mv``
     - 6.72 mV
     - at least -20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - wakeup
     - ``t_ready_us``
     - 93.25 us
     - at most 125 us
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - wakeup
     - ``bias_error_pct``
     - 4.6e-05 %
     - at most 2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - wakeup
     - ``cm_error_a_mv``
     - 4.337 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - wakeup
     - ``cm_error_b_mv``
     - 0.283 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - wakeup
     - ``bias_reference_drift_pct``
     - 6e-06 %
     - at most 0.2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_typ_rc
     - wakeup
     - ``ctl_headroom_mv``
     - 349.1 mV
     - at least 100 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - decision
     - ``t_decide_ns``
     - 1.057 ns
     - at most 20 ns
     - yes
     - schematic
   * - ff_1p08V_70C
     - decision
     - ``y_ok``
     - 1
     - at least 1
     - yes
     - schematic
   * - ff_1p08V_70C
     - loop_gain
     - ``pm_a_deg``
     - 71.49 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - loop_gain
     - ``pm_b_deg``
     - 75.56 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - cm_loop
     - ``pm_cm_a_deg``
     - 124.3 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - cm_loop
     - ``pm_cm_b_deg``
     - 138.7 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - settling
     - ``t_settle_a_us``
     - 2.29 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - settling
     - ``t_settle_b_us``
     - 1.502 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - settling
     - ``v_sum_min_mv``
     - 31.86 mV
     - at least -20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - wakeup
     - ``t_ready_us``
     - 93.25 us
     - at most 125 us
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - wakeup
     - ``bias_error_pct``
     - 0.000907 %
     - at most 2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - wakeup
     - ``cm_error_a_mv``
     - 11.11 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - wakeup
     - ``cm_error_b_mv``
     - 1.821 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - wakeup
     - ``bias_reference_drift_pct``
     - 1e-06 %
     - at most 0.2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p08V_70C
     - wakeup
     - ``ctl_headroom_mv``
     - 176.7 mV
     - at least 100 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - decision
     - ``t_decide_ns``
     - 4.328 ns
     - at most 20 ns
     - yes
     - schematic
   * - ss_1p08V_0C_bcs_rc
     - decision
     - ``y_ok``
     - 1
     - at least 1
     - yes
     - schematic
   * - ss_1p08V_0C_bcs_rc
     - loop_gain
     - ``pm_a_deg``
     - 85.86 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - loop_gain
     - ``pm_b_deg``
     - 83.45 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - cm_loop
     - ``pm_cm_a_deg``
     - 131.6 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - cm_loop
     - ``pm_cm_b_deg``
     - 139.8 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - settling
     - ``t_settle_a_us``
     - 3.781 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - settling
     - ``t_settle_b_us``
     - 2.776 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - settling
     - ``v_sum_min_mv``
     - -17.32 mV
     - at least -20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - wakeup
     - ``t_ready_us``
     - 93.25 us
     - at most 125 us
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - wakeup
     - ``bias_error_pct``
     - 5.8e-05 %
     - at most 2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - wakeup
     - ``cm_error_a_mv``
     - 4.399 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - wakeup
     - ``cm_error_b_mv``
     - 0.28 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - wakeup
     - ``bias_reference_drift_pct``
     - 1e-06 %
     - at most 0.2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ss_1p08V_0C_bcs_rc
     - wakeup
     - ``ctl_headroom_mv``
     - 351.4 mV
     - at least 100 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - decision
     - ``t_decide_ns``
     - 0.661 ns
     - at most 20 ns
     - yes
     - schematic
   * - ff_1p32V_70C_wcs_rc
     - decision
     - ``y_ok``
     - 1
     - at least 1
     - yes
     - schematic
   * - ff_1p32V_70C_wcs_rc
     - loop_gain
     - ``pm_a_deg``
     - 72.5 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - loop_gain
     - ``pm_b_deg``
     - 77.7 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - cm_loop
     - ``pm_cm_a_deg``
     - 123.7 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - cm_loop
     - ``pm_cm_b_deg``
     - 139 deg
     - at least 55 deg
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - settling
     - ``t_settle_a_us``
     - 2.19 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - settling
     - ``t_settle_b_us``
     - 1.656 us
     - at most 10 us
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - settling
     - ``v_sum_min_mv``
     - 37.09 mV
     - at least -20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - wakeup
     - ``t_ready_us``
     - 93.25 us
     - at most 125 us
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - wakeup
     - ``bias_error_pct``
     - 0.000486 %
     - at most 2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - wakeup
     - ``cm_error_a_mv``
     - 14.47 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - wakeup
     - ``cm_error_b_mv``
     - 2.182 mV
     - at most 20 mV
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - wakeup
     - ``bias_reference_drift_pct``
     - 6e-06 %
     - at most 0.2 %
     - yes
     - opamp_core extracted, rest schematic
   * - ff_1p32V_70C_wcs_rc
     - wakeup
     - ``ctl_headroom_mv``
     - 168.8 mV
     - at least 100 mV
     - yes
     - opamp_core extracted, rest schematic

Run
---

.. list-table::
   :widths: 20 80

   * - Command
     - ``make crossings``
   * - Started
     - 2026-12-22 22:11 UTC
   * - Finished
     - 2026-12-22 23:02 UTC
   * - Revision
     - 25672e244505
   * - Circuit
     - opamp_core extracted, rest schematic; schematic (from the cells that the sign-off handed to each run)
