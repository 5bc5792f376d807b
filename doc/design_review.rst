Goatrim: review table
=====================

Every case of Goatrim: design review of the plan (sections "Serious findings", "Budget corrections",
"Second review of the plan", "Review of the first cut", "Review of the revised plan", "Review of the
landed channel"), its severity,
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
     - shown by hand runs at commit c4b922f's circuits: hits_1600 = 4 and hits_940 = 0 at every corner (channel, no mismatch, drawn core); latency.hole_fires = 0; the CI run is named in the README
   * - R2
     - serious
     - half = 0 during the search, +1/2 LSB from cal_done on
     - logic bench offset sweep; hits_940 at every corner
     - shown: logic bench failures = 0; hits_940 = 0 at every corner (channel, no mismatch)
   * - R3
     - serious
     - peaking near 100 ns at tt; the bench strobe copies the search's cadence
     - noise.peak_ns (at most 100 ns at tt, 160 ns everywhere); the channel deck's strobe
     - shown on the drawn core at tt: peaking 99.5 ns; the strobe copies the search's cadence (channel deck)
   * - R4
     - serious
     - strong-inversion PMOS pair; threshold current at most 0.3 of the tail
     - thresh.lsb_ratio at most 1.3; trim range rows
     - shown: lsb_ratio 1.048 to 1.056 (thresh bench, every corner)
   * - R5
     - serious
     - trim range from code 16 both ways
     - latency.up_e, latency.down_e; offsets saturation count
     - shown: trim range up 876 e- and down 898 e- at tt (latency, code 1); saturation share from the offsets bench in the README's run
   * - R6
     - serious
     - gate enabled by the registered !cal_done; bit 0 decided one cycle before done
     - logic bench; clock_edges and trim_moves
     - shown: logic bench; clock_edges = trim_moves = 0 at every corner (channel, no mismatch)
   * - R7
     - serious
     - 8 cycles from the plate's fall to the decision
     - latency.latency_ns at most 550 ns; cal_time
     - shown: latency 216 ns at tt (drawn core); cal_time 10.15 us at every corner
   * - B1
     - budget
     - ENC binds at ff_hot; input-branch current is the knob
     - noise.enc_e at every corner
     - open: ENC at every corner within 75 e- (55 to 67 e-, clean-clone run of commit 702dce6); tt's 50 e- budget unmet, 60.7 e- (signoff/pending, enc_tt)
   * - B2
     - budget
     - power re-added with replica bias and disc
     - channel.power_uw at tt
     - shown: 15.10 uW at tt without mismatch, 15.70 and 15.57 uW for CI's two samples (channel, by hand at commit a42c0a3); offsets bench at tt, 16 samples of seed 777: mean 15.07 uW, sigma 0.38, highest 15.78 (threshold DAC without dump path, vref divider at 55 nA)
   * - B3
     - budget
     - the 256 offsets samples are DC runs
     - the offsets bench (DC sweeps, .noise, one short transient a sample)
     - shown: about 40 s a sample on one core of this machine (one selector DC sweep, .noise, one 0.6 us transient, one fine DC sweep; Goatrim: design notes)
   * - S1
     - serious
     - the offsets bench draws each decision with a Gaussian error of the sample's decision noise
     - offsets.thr_trimmed_e
     - shown: offsets_post.py draws each decision with the sample's decision noise (47 e- at tt, no mismatch)
   * - S2
     - serious
     - vref = vdd/4; PMOS input pairs in shaper and disc
     - thresh.tail_vsd_mv at least 100 mV
     - shown: tail headroom 210 mV at ss_cold (thresh bench)
   * - S3
     - serious
     - the offsets bench reads each sample's resting V1, trim steps and own calibration charge
     - the offsets bench's source
     - shown: the offsets bench's source (sample's own V1 at rest, trim steps, calibration charge)
   * - F1
     - serious
     - passive time constants dominant (front end)
     - gain rows per corner; threshold at trim 16 within 1000 +- 150 e-; channel.trim_margin at least 6; offsets saturation at most 1 %
     - shown for gain (-5.8 to +2.1 % of tt, clean-clone run of commit 702dce6); open for the trim margin (ff_hot: CI's two samples calibrate to code 5, without mismatch 9) and for the threshold window at ss_hot and ff_hot (1266 and 1413 e-; signoff/pending)
   * - F2
     - serious
     - pole-zero cancellation tracking the reset
     - walk.recovery_e at most 30 e-; walk.late_fires
     - shown: recovery 0.8 to 19 e- at every corner, late pulse fires (walk bench)
   * - F3
     - serious
     - ENC at most 50 e- at tt, 75 e- everywhere; disc's own noise share at most 20 e-
     - noise.enc_e, noise.enc_decision_e, offsets.thr_trimmed_e
     - open: ENC 61 e- at tt (pending); disc's own share 4 to 14 e-; decision noise printed
   * - F4
     - serious
     - csa's feedback node and input gate as two ports, joined in goatrim_afe
     - the csa netlist; loop.pm_deg, loop.shaper_pm_deg
     - shown: the csa netlist holds MOS, rhigh and cmim; pm 64 to 67 deg, shaper_pm 69 to 76 deg
   * - F5
     - serious
     - noise and loop benches hold the bias block, its vref and the disc
     - the benches' netlists; noise.enc_decision_e
     - shown: noise and loop benches hold goatrim_afe or the real bias, vref and disc
   * - F6
     - serious
     - separate instances for every device whose mismatch reaches the threshold
     - the netlists; offsets.thr_untrimmed_e
     - shown: bias outputs, fold source, OTA tail, disc pairs and DAC units are rows of separate instances
   * - F7
     - minor
     - channel bench from a supply ramp, settling time printed; thresh bench's fallback removed
     - channel.sh_settle_us; the thresh bench's log
     - shown: the thresh bench logs no transient fallback, nor the offsets bench since its solver options; sh_settle_us 23 to 43 us, before the 64 us release (the DACs' bias sped up; the release moved from 44 us after the threshold drifted by ~35 e- between search and strobes at ss_cold); start-up within a few us is open (Goatrim: design notes, Start-up)
   * - F8
     - minor
     - estimated wire loads on long nets until drawn
     - goatrim_afe
     - shown: estimated wire loads in goatrim_afe
   * - F9
     - minor
     - tests of channel_post.py
     - tests/test_channel_post.py
     - shown: tests/test_channel_post.py (pytest)
   * - F10
     - minor
     - file headers a short line
     - the sources
     - open: the benches and cells written since the first cut begin with a short line; older cells still carry long header notes
   * - G1
     - serious
     - every gain, threshold and LSB per injector-nominal electron; gain within +-10 % of tt
     - gain rows per corner; latency thresholds; channel.trim_margin
     - shown for gain; open for the threshold window and the trim margin at ff_hot (pending)
   * - G2
     - serious
     - one of the plan's two budgeted gain routes
     - gain rows; walk recovery rows; enc
     - shown: follower and constant-gm bias; gain, recovery and ENC rows
   * - G3
     - serious
     - 50 e- at tt, 75 e- at every corner, peaking at most 100 ns at tt
     - noise.enc_e and noise.peak_ns rows
     - open: 61 e- at tt against 50 (pending); peaking 99.5 ns at tt
   * - G4
     - serious
     - k printed per corner; DC trips converted through the pulse response
     - thresh.k_lo, thresh.k_hi; a recorded run with the offsets bench's noiseless code equal to the channel's for signoff's two samples at tt
     - shown: k printed (thresh bench, synthetic pulse); the offsets bench converts DC trips to pulse thresholds with the overdrive that the latency bench's real pulses need at trim 0, 16 and 31 (benches/offsets_overdrive.csv), added in mV of V1 rather than a factor on the DC trip; CI's two samples at tt then emulate to noiseless codes 11 and 10, the channel's 11 and 10 (offsets: signoff sim at tt, two samples, commit 002e368; channel: clean-clone run of commit 4b94a83); with a factor k they were 9 and 7, and 10 and 9 with k interpolated by threshold (Goatrim: design failures, CI time and the offsets emulation, second pass)
   * - G5
     - serious
     - channel, offsets and model benches instantiate goatrim_afe alike
     - model_trim; offsets against channel codes
     - shown: the model bench's extraction gives V1 rests equal to the offsets bench's to 0.3 uV (tt, two samples, by hand); model_trim 0 at every corner and sample, the transistors' codes 11/10, 17/14, 9/8, 5/5 equal to the channel's (clean-clone run of commit 2a215fa); the offsets bench's noiseless codes for CI's two tt samples equal the channel's (G4)
   * - G6
     - minor
     - the code pick reads the tap steps after the ramp
     - the channel deck's pre-run
     - shown: the channel deck's pre-run after the ramp
   * - G7
     - minor
     - pa_out's baseline at least 0.15 V above vref for the pole-zero device
     - the walk bench
     - open: pa_out rests 145 mV over vref at tt but 49 mV at ss_hot, 91 mV at ss_cold_bcs and 25 mV at ff, 1.08 V, 70 C (start-up bench, circuits of commit e1e2023); the walk bench's recovery rows hold at the sign-off corners
   * - G8
     - minor
     - settling time taken on sh_out
     - channel.sh_settle_us
     - shown: sh_settle_us in the channel bench
   * - H1
     - serious
     - the clock stops at the block's entrance: the kit's sg13g2_and2_1 as the gate, its enable from a flop on the gated clock's falling edge, the reset synchroniser behind it; the gate as transistors in the channel deck on the channel's vdd, loaded with the routed gclk net
     - flow rows gate_clock_sinks (1) and gate_toggles (0 after cal_done, routed netlist); channel.power_uw at tt; channel.clock_edges counted on the transistor gate; flow/power.tcl
     - shown at tt: clock_port_sinks 1 and toggles_after_done 0 on the routed netlist (flow bench); the gate's own share of power_uw 0.0005 uW (channel bench at tt); report_power 0.036 uW after cal_done, all leakage (flow/power.tcl). The analog part was brought down for it (bias of 2/16 um units, fold source 25 units: Goatrim: design failures, "Power after calibration"): the offsets bench's 256 tt samples draw 13.67 to 15.41 uW (own row power_offsets, at most 15.7 uW), and the channel's power_uw is 14.23 and 14.78 uW with the gate counted (clean-clone run of commit e58f1e4)
   * - H2
     - serious
     - the constant-gm cell's start-up pull-up from the iref mirror (about 12 nA), its pull-down 4 units (7x or more), and a kick capacitor that starts the cell within the supply ramp
     - startup bench rows startup_quiet, startup_settle, startup_off and startup_pa at every corner and, with at = 1.32 V and -30 C, at each corner's process and passives; the own corner ss_cold_bcs with the channel's hit and settling rows; pm_cold_high and gain_cold_high
     - shown by hand runs (start-up bench at the five corners and 22 crossings, channel bench at crossings: Goatrim: design notes, Crossings); the CI run is named in the README
   * - H3
     - serious
     - en through two flops on the gated clock; the sequencer's two-bit binary code kept (synthesis with -nofsm), every state with an exit
     - flow rows gate_reset and gate_en_phases: the routed netlist in Icarus, reset and 16 searches with en at every 10 ns of the clock after release; logic bench cases en_phase_*
     - shown: gate_unknown_outputs 0, gate_en_failures 0 of 16 (`signoff sim signoff/goatrim.toml flow`); logic bench failures 0
   * - H4
     - serious
     - a disc edge counts as the test charge only 0 to 500 ns after the plate falls (measured latency 94 to 348 ns at the five corners); any other edge in the bit repeats it, once per calibration (cal_time 11.95 us with the repeat); a charge inside the window is still taken
     - logic bench: cases charge_* and 250 random charges (row logic_charge_same, misses listed); channel_charge bench at tt (rows charge_in_calibration and charge_cal_time)
     - shown: logic bench failures 0, 219 of 250 random charges end on their clean code (the 31 misses all have the charge's edge in the window); channel_charge at tt on the logic's branch: trim code 15 with and without a 4000 e- pulse whose edge comes 569 ns after bit 4's fall, cal_done 11.95 us with the repeat. Open on the merged channel (bias of 2/16 um units): trim 15 with the pulse against 16 without, charge_in_calibration -1 (clean-clone run of commit e58f1e4; signoff/pending)
   * - H5
     - serious
     - the model's parameters from the blocks' own characteristics on the same chip; the model's fault on a row at tt
     - model_trim; the model's [[fault]]
     - not built: the model's decision stage is still fitted to the same sample's pulse thresholds
   * - H6
     - serious
     - one of the disc's two tail units from the constant-gm cell, and one cell unit taken off the trim DAC's iref current, so that the trip's temperature terms cancel
     - drift bench rows drift_k (at most 1 e-/K) and supply_drift (at most 30 e- for +-5 %), tt; thr16_window and trim_margin at every corner
     - shown at tt by the drift bench: 0.84 e-/K (4.55 before), 28.1 e- for +-5 % (hand run on the merged bias); thr16_window still open at ss_hot (1155 e- against 1150, latency bench)
   * - H, minor: rst_n
     - minor
     - pin table: release at least 64 us after the supply rises; the strobe's cadence; the ladder's step per corner
     - the datasheet's pin table
     - shown: rows rst_n, strobe and cal[7:0] (clean-clone and hand runs of commit cf7fbab)
