Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the
locked limits and the plan. Each finding below is a failing case worked by hand from the kit's
model cards; the fix is in the netlists, and the last column names the bench, row or test that
now covers it. A second reading of the plan added the cases S1 to S4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tail-fed buffer pairs steer fully at HP = 1.30 V, HN = 0.50 V (tt), and at ss_cold the
       input common mode sits in the dead zone of both pairs, so the loop has no gain at the peaks
     - blocks sndr, sndr_tt
     - Four identical tail-less complementary cells (nfet degenerated to VSS, pfet to VDD), with
       the output common mode set from the input's centre tap through a low-pass; since replaced
       by the divider-fed tailed pairs of R10 to R12
     - ``ports`` bench at ss_cold, tt and ff_cold (static_error_pct, gm_floor); ``capture``
   * - R2
     - The precharge returns 0.15 mA to the input each period; a high-impedance divider on VCMT
       would drift to 1.3 to 1.4 V and the precharge would no longer end above the input
     - blocks stress, sndr
     - The driver sets the common mode behind 50 ohm, VCMT is only a decoupled centre tap
       (3.8 pF), and the power budget carries the precharge
     - ``capture`` prints vcmt_mean_v; ``power`` row; the ``power_split`` bench's driver_ma and
       kick_pc, given in the datasheet's input interface
   * - R3
     - At ss_cold the bulk transmission gate's nfet passes only to 0.88 V and its body-affected
       pfet conducts only above 1.05 V, so the p-well stalls and V_GB reaches 1.74 V at TRK rise
     - blocks stress at ss_cold
     - The gate's pfet has its n-well on IN; BLK leads TRK by at least 0.4 ns
     - ``stress`` at ss_cold; ``blk_lead`` row on the ``clocks`` bench with the core as load
   * - R4
     - V_GD = alpha VDD + (V_IN - V_H) in track: a full-scale step with a 100 ps edge gives 1.90 V
       at tt against 1.85 V
     - blocks stress
     - Bootstrap planned for alpha near 0.85, now 0.70 at tt and 0.74 at ss_cold because the
       protection nfet could not follow a higher gate at hold start; the input slew bound
       (2.4 V/ns a side) goes in the datasheet
     - ``stress`` (full-scale steps placed in track, one ending at the sampling instant); the
       datasheet's input interface states the bound
   * - R5
     - M_d in M1's p-well: with BLK up before TRK the p-well goes to VIN while M_d's n+ is at VSS,
       about 0.45 mA flows and the n+, p-well and deep n-well form the kit's npn
     - risks pedestal, sndr
     - M_d in its own tub with its p-well on the bootstrap capacitor's bottom plate; every tub has
       its p-well and deep n-well diodes
     - ``forward`` row (stress.forward_mv within 300 mV)
   * - R6
     - The gate pull-down's protection nfet with its bulk at VSS sees V_DB = VIN + alpha VDD, up
       to 2.9 V at tt
     - blocks stress
     - Protection nfet in its own tub with its p-well on its source, held at VDD in track by a
       pfet; the stress row covers every MOSFET of the core
     - ``stress`` (all 44 MOSFETs of bilt_core, read from the netlist)
   * - R7
     - res_high_po spreads by +-14 %, so a fixed source puts 1.70 Vpp on the pins at ss and
       1.47 Vpp at ff, and a pedestal referred to programmed levels reads 53 mV at ss
     - risks pedestal_corners, sndr
     - Every level is set and read at the pins: the capture trims its source to 1.6 Vpp, the
       pedestal refers to V(INP) - V(INN) at the sampling instant
     - ``pin_level`` row (capture.pin_vpp within 1 %); ``pedestal``
   * - R8
     - 1.5 GHz of track bandwidth at ss_hot needs M1 of 9.4 to 11.5 um, which gives 6.2 to 7.5 mV
       of pedestal at ff_cold
     - risks pedestal, pedestal_corners
     - M1 sized from the pedestal rather than the bandwidth: 12 um in two fingers sharing the
       hold-side drain gives 4.1 mV at ff_cold; ERBW stays a stretch row
     - ``pedestal_corners`` at ff_cold; ``capture`` at ss_hot; the ``erbw`` stretch row from the
       ``model`` bench at the slow corners
   * - R9
     - A whole-circuit startup deck runs past 5 us, about 22 min a corner, and one sign-off would
       take 100 to 130 CPU minutes
     - risks the CI budget
     - The startup bench runs the bias and buffer alone with static inputs, the pedestal levels
       share one deck
     - CPU-time table in doc/cpu.md, from the sign-off run
   * - S1
     - Tail-less cells pass common mode at full gm, so the crossed B-port cells are positive
       common-mode feedback; with both outputs at VDD at power-up (ss_cold) they can hold the
       buffer latched while every row passes
     - blocks start-up
     - Copies of the B-port cells return their summed current with the opposite sign, which
       makes the B port's common-mode path negative at any level, rails included
     - ``buffer_recovery`` row (startup.recover_ns, release from both outputs at VDD and at VSS)
   * - S2
     - The start-up figure passes when the reference never starts: its final value is then the
       leakage state, which is reached early
     - blocks start-up
     - The startup bench compares the final current with the running current of the same corner
       and fails the run unless the ratio is within 10 %
     - ``reference_running`` row (startup.ref_ratio)
   * - S3
     - Eight consecutive samples at 94.85 MS/s span only 115 ps of the 1053 ps input period, so
       the stress run sees two 39 degree windows of the sine
     - risks stress
     - The stress bench clocks the sine at 0.95 GHz x 8/81, so its eight samples step 45 degrees
       and cover the whole period
     - ``stress``
   * - S4
     - No netlist held the p-well to deep n-well junction, so the p-well lag and the stress were
       underestimated
     - risks stress
     - Every tub carries the kit's pw2dn and ps2dn diodes, now with the drawn areas. Magic extracts
       neither, so ``layout/tub_diodes.py`` adds them to the extracted netlist from the drawn deep
       n-well and p-well shapes
     - ``stress`` and ``forward`` on the extracted core; the pex check of ``signoff/bilt_core.toml``
       matches the netlist with its diodes against the schematic

Review of the first cut and of the buffer change
------------------------------------------------

The first cut was run at its worst corners and seeds (R10, R15, R16), and the buffer change that
answers R10 was then worked by hand against the specification and the plan (R11 to R14). The
fixes are in the netlists and the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - Tail-less cells at tt over ten seeds: each pfet half draws supply current equal to its
       signal transconductance, and return-mirror mismatch and the supply-dependent port
       transconductance each cap PSRR near 20 dB
     - breaks psrr
     - Tailed complementary pairs, each kind fed through its own dividers so that its tail keeps
       room at ss_cold; the return mirrors are gone
     - ``psrr`` row with ten seeds; the ``buffer_psrr`` design bench
   * - R11
     - Any pass gate at mid-supply at ss_cold has no drive, so an output short or a B-port reset
       leaves about 150 mV of the previous sample
     - breaks sndr at ss_cold
     - No switch passes a mid-supply level: the B dividers are resistive DC paths, the nfet-pair
       nodes reset to VDD through pfets and the pfet-pair nodes to a decoupled VDD/3 tap through
       nfets
     - ``divider_reset`` row (capture.divider_reset_mv); ``sndr`` at ss_cold
   * - R12
     - pfet pairs at 0.25 VDD with k = 1/2 leave 0.14 to 0.19 V for a tail that needs 0.25 to
       0.3 V at ss_cold, or lose loop gain at +-0.8 V
     - risks psrr, sndr at ss_cold
     - pfet pairs at k = 1/3 with L = 0.15 um pair devices and one L = 1 um tail; nfet pairs on
       single-device tails to VSS
     - ``loop_gain`` and ``loop_gain_zero`` rows; ``ports`` at ss_cold and ff_cold; the crossing
       at ff, 110 C, 1.62 V
   * - R13
     - The A dividers keep the hold node's level at the end of PRE, so a precharge that ends short
       puts part of the previous sample and its cube into the next one
     - breaks sndr at ss_cold
     - High-threshold precharge pfets of 60 um in four fingers (they also keep the hold nodes from
       leaking at ff and 110 C), a PRE of at least 0.9 ns and a faster PREB fall
     - ``precharge_residue`` row (capture.precharge_mv, read where PRE starts to fall); the
       clocks bench's precharge_mv; the buffer model's previous-sample term, fitted on the
       ``model`` bench and used by ``make ets``; the capture at the ff_hot_low crossing (missed
       there, listed under ``crossings``)
   * - R14
     - Benches that take a DC operating point meet A-port nodes whose only DC path is an off
       switch, so the loop and ports benches judge the wrong bias
     - pm_dm, pm_cm judged at the wrong bias
     - The loop bench holds each A divider node at its hold-phase level through a bench-only
       100 Mohm copy (10 Gohm let the reset switches' leakage move it by 40 mV) and runs at 0 and
       +-0.8 V; the startup bench stops the clock in hold
     - ``pm_dm``, ``pm_cm`` and ``loop_gain`` at every corner
   * - R15
     - M1 opened 225 ps after the TRK midpoint at ss_cold, after BLK had released the p-well, and
       the opening spread with the level (HD3 of -38 dBc at the hold nodes)
     - breaks sndr at ss_cold
     - Faster, level-independent gate pull-down (a wider protection and pull-down pair, and a MIM
       from GUARD to TRK), and a BLK fall that waits for a half-size replica of the pull-down
       behind a shorter RC gap, so that the opening follows the transistors when the passives
       do not
     - ``switch_opening`` row on the clocks bench, read at GATE on the extracted core; ``sndr`` at
       ss_cold; fault ``no_sampling_gap``; the passives crossings of ``make crossings``
   * - R16
     - The phase drivers kicked their lines 19 to 56 mV past the rails just before each edge while
       a fast input pulled the floating p-well below VSS, and stress missed at ss_hot and ss_cold
     - breaks stress
     - A MIM on every phase line, TRK included, a weaker TRK split input, a 6 um p-well keeper and
       4 um dummy well switches
     - ``stress`` and ``forward`` on the extracted core at every corner; the crossings

Buffer ports
------------

The ``ports`` bench sweeps the closed loop of the buffer and its reference alone over +-0.8 V
differential. It has no row, and it runs with ``make ports``. The figures below are from that
target on the schematic netlists of commit d152a22. The static error is what is left after the
straight line through the sweep's ends, and the gain error is that line's slope less one. The gain
error is above the plan's 0.2 % budget at tt. It is linear, so it costs no SNDR. The gm floor shows
that no port loses its gain over the range.

.. list-table::
   :header-rows: 1

   * - corner
     - static_error_pct
     - gain_error_pct
     - gm_floor
   * - ss_cold
     - 0.0028
     - -0.093
     - 0.866
   * - tt
     - 0.0043
     - -0.254
     - 0.934
   * - ff_cold
     - 0.0015
     - -0.075
     - 0.918
