Goatrim: review table
=====================

Every case of Goatrim: design review of the plan (sections "Serious findings", "Budget corrections",
"Second review of the plan", "Review of the first cut", "Review of the revised plan"), its severity,
its fix or the reason for none, the test or run that covers it, and its status now. Status words:
**shown** (the named test ran and showed it mended; the run is named in the README's table of
results), **open** (the test exists and does not show it, or has not run everywhere it names),
**not built** (the test or the part does not exist yet).

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - serious
     - sh_out falls for electrons; the disc fires on sh_out < vref - V_th; thr and trim currents into the vref-side load
     - channel rows hits_1600 and hits_940; latency.hole_fires
     - STATUS_R1
   * - R2
     - serious
     - half = 0 during the search, +1/2 LSB from cal_done on
     - rtl bench offset sweep; hits_940 at every corner
     - STATUS_R2
   * - R3
     - serious
     - peaking near 100 ns at tt; the bench strobe copies the search's cadence
     - noise.peak_ns (at most 100 ns at tt, 160 ns everywhere); the channel deck's strobe
     - STATUS_R3
   * - R4
     - serious
     - strong-inversion PMOS pair; threshold current at most 0.3 of the tail
     - thresh.lsb_ratio at most 1.3; trim range rows
     - STATUS_R4
   * - R5
     - serious
     - trim range from code 16 both ways
     - latency.up_e, latency.down_e; offsets saturation count
     - STATUS_R5
   * - R6
     - serious
     - gate enabled by the registered !cal_done; bit 0 decided one cycle before done
     - rtl bench; clock_edges and trim_moves
     - STATUS_R6
   * - R7
     - serious
     - 8 cycles from the plate's fall to the decision
     - latency.latency_ns at most 550 ns; cal_time
     - STATUS_R7
   * - B1
     - budget
     - ENC binds at ff_hot; input-branch current is the knob
     - noise.enc_e at every corner
     - STATUS_B1
   * - B2
     - budget
     - power re-added with replica bias and disc
     - channel.power_uw at tt
     - STATUS_B2
   * - B3
     - budget
     - the 256 offsets samples are DC runs
     - the offsets bench (DC sweeps, .noise, one 2 us transient a sample)
     - STATUS_B3
   * - S1
     - serious
     - the offsets bench draws each decision with a Gaussian error of the sample's decision noise
     - offsets.thr_trimmed_e
     - STATUS_S1
   * - S2
     - serious
     - vref = vdd/4; PMOS input pairs in shaper and disc
     - thresh.tail_vsd_mv at least 100 mV
     - STATUS_S2
   * - S3
     - serious
     - the offsets bench reads each sample's resting V1, trim steps and own calibration charge
     - the offsets bench's source
     - STATUS_S3
   * - F1
     - serious
     - passive time constants dominant (front end)
     - gain rows per corner; threshold at trim 16 within 1000 +- 150 e-; channel.trim_margin at least 6; offsets saturation at most 1 %
     - STATUS_F1
   * - F2
     - serious
     - pole-zero cancellation tracking the reset
     - walk.recovery_e at most 30 e-; walk.late_fires
     - STATUS_F2
   * - F3
     - serious
     - ENC at most 50 e- at tt, 75 e- everywhere; disc's own noise share at most 20 e-
     - noise.enc_e, noise.enc_decision_e, offsets.thr_trimmed_e
     - STATUS_F3
   * - F4
     - serious
     - csa's feedback node and input gate as two ports, joined in goatrim_afe
     - the csa netlist; loop.pm_deg, loop.shaper_pm_deg
     - STATUS_F4
   * - F5
     - serious
     - noise and loop benches hold the bias block, its vref and the disc
     - the benches' netlists; noise.enc_decision_e
     - STATUS_F5
   * - F6
     - serious
     - separate instances for every device whose mismatch reaches the threshold
     - the netlists; offsets.thr_untrimmed_e
     - STATUS_F6
   * - F7
     - minor
     - channel bench from a supply ramp, settling time printed; thresh bench's fallback removed
     - channel.sh_settle_us; the thresh bench's log
     - STATUS_F7
   * - F8
     - minor
     - estimated wire loads on long nets until drawn
     - goatrim_afe
     - STATUS_F8
   * - F9
     - minor
     - tests of channel_post.py
     - tests/test_channel_post.py
     - STATUS_F9
   * - F10
     - minor
     - file headers a short line
     - the sources
     - STATUS_F10
   * - G1
     - serious
     - every gain, threshold and LSB per injector-nominal electron; gain within +-10 % of tt
     - gain rows per corner; latency thresholds; channel.trim_margin
     - STATUS_G1
   * - G2
     - serious
     - one of the plan's two budgeted gain routes
     - gain rows; walk recovery rows; enc
     - STATUS_G2
   * - G3
     - serious
     - 50 e- at tt, 75 e- at every corner, peaking at most 100 ns at tt
     - noise.enc_e and noise.peak_ns rows
     - STATUS_G3
   * - G4
     - serious
     - k printed per corner; DC trips converted through the pulse response
     - thresh.k_lo, thresh.k_hi; a recorded run with the offsets bench's noiseless code equal to the channel's for signoff's two samples at tt
     - STATUS_G4
   * - G5
     - serious
     - channel, offsets and model benches instantiate goatrim_afe alike
     - model_trim (the next issue's); offsets against channel codes
     - STATUS_G5
   * - G6
     - minor
     - the code pick reads the tap steps after the ramp
     - the channel deck's pre-run
     - STATUS_G6
   * - G7
     - minor
     - pa_out's baseline at least 0.15 V above vref for the pole-zero device
     - the walk bench
     - STATUS_G7
   * - G8
     - minor
     - settling time taken on sh_out
     - channel.sh_settle_us
     - STATUS_G8
