Design review
=============

Each finding of the design review changed the plan. The table below gives our own short account of each one, the fix we made and the test or run that must fail if the fix is lost. Where the finding belongs to a part that comes with a later issue, the row names that part, and its test is not written yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1, exception rule for a pFET pulling low
     - A pfet_01v8 pulling 250 fF low at tt_nom_27 is still at 0.711 V after 100 ns, so 80 % of its final voltage is never reached and no p-type device gets a dynamic-low figure.
     - high
     - Work on the distance from the start rail, take t80 at 0.8 of the final distance and extrapolate to half the supply. A waveform that never covers 80 % raises.
     - ``tests/test_devices.py`` (``extrapolate_half`` on rising and falling exponentials with t80 = tau ln 5, a pfet-like fall toward 0.711 V, a linear ramp, a waveform at 79.9 % of its swing until its last point, garbled waveforms). The pfet_01v8 point reads 25.72 kohm at tt_nom_27 in the devices table (devices step of .ci/run at d195411).
   * - 2, leakage that changes at the edge
     - An off pfet_01v8_lvt gate in zp_tgmux2_1 leaks about 25 nA before an A0 edge at ss_low_125 and nothing after it, so the charge grows with the window and never settles.
     - high
     - Subtract the start state's DC current before the edge and the end state's after it, and settle on the corrected current with a 0.001 fC floor.
     - ``tests/test_charge.py`` (a 25 nA step at the edge with a known charge), ``tests/test_tgmux.py`` (zp_tgmux2_1 A0 and A1 at ss_low_125, every side state, both edges, held and free, each settled in the first window), and ``tests/test_iobuf.py`` (zp_iobuf_1 PAD with the driver off at ss_low_125, both levels of A, both edges, held and free, each settled in the first window with the DC current stepping at the edge).
   * - 3, capga/Cox band
     - capga/Cox is 0.50 for a correct pfet_01v8 at tt_nom_27 because its channel is depleted over most of the swing, so a 0.6 floor rejects every pFET.
     - high
     - capga may not exceed Cox, with no lower bound. Cox is held to 8.32E-3 F/m^2 within 0.5 % for the nfet_01v8 card only, and capga of nfet_01v8 is held to a slow-ramp transient within 2 %.
     - ``signoff run signoff/devices.toml`` (capga/Cox of all eight devices and Cox of nfet_01v8 at tt_nom_27, ss_low_125 and ff_high_n40, and the ``tox_nm_as_metres`` fault failing cox_nfet_01v8). ``tests/test_devices_sim.py`` holds nfet_01v8 against the slow ramp, and ``tests/test_devices.py`` a Cox just past 0.5 % on either side. The 27-corner run of Devices against the kit's IRSIM parameter files covers ss_low_n40.
   * - 4, NAND2 window exchange
     - Settled rise and fall charges of zp_nand2_1 between the same two states differ by 0.02 %, so exchanged windows give a plausible value.
     - high
     - A capacitance is the charge over the signed swing of its named edge, and magnitudes are never taken. An exchanged window comes out negative.
     - ``tests/test_charge.py`` (an exchanged window gives a negative capacitance), and the ``nand2_windows_swapped`` fault run on zp_nand2_1.
   * - 5, Miller sign
     - A sign patch moved pin A's Miller part on a NAND2 from +0.41 fF to -0.41 fF, and nothing that was compared moved.
     - high
     - The summation builds switching as held plus Miller, and the direct check compares the Miller charge and the written Miller attributes with the same bound.
     - The ``miller_sign_flipped`` fault run, whose check on zp_inv_1 and zp_nand2_1 fails on A of both and B of zp_nand2_1. ``tests/test_summation.py`` holds the held charge of zp_inv_1 A against a hand sum.
   * - 6, charge through an on transmission gate
     - A selected mux data pin draws 5.26 fF in a direct run, of which 3.06 fF passes the on gate, while summing its own net gives at most 2.19 fF.
     - high
     - Sum over the pin's channel-connected group after the edge, stopping at rails and at nodes driven by other stages.
     - ``tests/test_summation.py`` (one transmission gate into 2 fF, and two in series into an inverter, summed against direct), and zp_tgmux2_1 A0 and A1 at every side state in ``zinc-pins check --against direct`` at the three cell corners.
   * - 7, idle testbenches in one deck
     - An inverter bench takes 0.165 s alone and 5.02 s with 60 idle inverters beside it in the deck.
     - high
     - Every analysis drives every sub-network of the deck with its own stimulus, and workers split analyses rather than testbenches.
     - ``tests/test_ngspice.py`` (a shared deck costs at most 1.5 times its benches run alone), and ``.ci/run`` printing each step's time.
   * - 8, CI budget
     - The budget reached 45 minutes before the kit-cell libraries, pytest, the kit and path checks, the installs and the benchmark were counted.
     - medium
     - One budget line per ``.ci/run`` step, with the benchmark outside CI and the devices command at the CI corners only.
     - ``.ci/run`` printing each step's wall time beside its budget.
   * - 9, model loads per worker
     - A one-corner cells command on 8 cores loaded the ss section 8 times, and a test of one load per worker passed.
     - medium
     - The parent loads each process corner once and forks its workers, with ``OMP_NUM_THREADS=1`` and ``set num_threads=1`` in force before the load.
     - ``tests/test_ngspice.py``: the load counter reads 1 for ``--jobs 2``, a forked worker's operating point equals the parent's, and a temperature change equals a fresh load.
   * - 10, three-state disable arc
     - With only a capacitor on PAD, PAD keeps its level when the driver turns off and never crosses 50 %.
     - medium
     - Measure disable arcs with a 10 kohm pull to the opposite rail beside the load, to a 10 % move of PAD from its level at the operating point. The pull is switched: an enable arc has it through the operating point only, so that a weak driver such as the kit's ebufn_4 is not loaded while it enables.
     - The OE to PAD disable arcs of zp_iobuf_1 in the cells command at the three cell corners. ``tests/test_inout.py`` runs the disable measure on waveforms that move 10 % and 9.9 % (the second must raise), ``tests/test_iobuf.py`` holds a disable and an enable entry of the committed tt_nom_27 library against a plain ngspice deck with the pull, and ``tests/test_kit_arcs.py`` holds ebufn_4's two disable entries of the committed tt_025C_1v80 library the same way.
   * - 11, length fault on the pad driver
     - Doubling the pad driver's length from 0.5 to 1.0 um moves the PAD capacitance from 8.931 to 8.936 fF.
     - medium
     - The fault doubles the length of the zp_inv_4 nFET on A in the summation's reading of the netlist, to 0.30 um, which lies inside the table grid.
     - The ``driver_length_doubled`` fault run in ``signoff run signoff/zinc_pins.toml``, whose check on zp_inv_4 must print ``gate:direct FAIL``. The interpolation between grid points that the fault relies on is tested off grid in ``tests/test_tables.py``.
   * - 12, gate_cap example with no model
     - The example asks for a pfet_01v8_lvt at L = 0.15 um, and every bin of that device starts at 0.35 um.
     - medium
     - The call raises ``GeometryError`` naming the 0.35 um minimum, and the README says why.
     - ``tests/test_devices.py`` (the exact call, expecting the 0.35 um minimum in the error).
   * - 13, history of floating nodes
     - On zp_nand2_1 with B low, the first rising edge of A moves 2.527 fC and the edge after one cycle 2.616 fC, because the stack node starts from its leakage value.
     - medium
     - Every direct bench applies the opposite edge first and measures the second, the summation follows the same sequence, and a floating node keeps its charge over the edge.
     - ``tests/test_summation.py`` (the B-low bench run twice gives the same charge), and the B-low points in ``zinc-pins check --against direct`` at the three cell corners.

Second review
-------------

A second review of the plan found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Case
     - Status
     - Handling
   * - The cache key leaves out temperature, supply or stimulus.
     - fixed here
     - The key holds every ``alter``, option and analysis command of the run. ``tests/test_ngspice.py`` runs two temperatures and two supplies on one loaded deck with the cache on.
   * - The PAD pin's charge is counted twice.
     - fixed here, A to PAD left out
     - PAD's tables and max_capacitance are indexed by total net capacitance, the bench's added load plus PAD's written capacitance. ``tests/test_iobuf.py`` runs OpenSTA on the committed tt_nom_27 library and requires the load on PAD to be the set load plus PAD's capacitance, and ``tests/test_inout.py`` checks the shifted index. The sign-off's arcs check places the index on PAD as an added capacitor, so A to PAD is left out of the libraries and stands on signoff/pending as ``miss:iobuf:a_to_pad_arc`` (Pin method, Inout pins and three-state arcs). The ``pad_capacitance_counted_twice`` fault adds PAD's capacitance to the index twice, and the iobuf_arcs bench of ``signoff run signoff/zinc_pins.toml`` must then fail. In the sign-off run of f50fe90 in ``.ci/run`` the worst of the 20 entries at tt_nom_27 read +35.33 % under the fault, on an enable rise transition.
   * - A floating node conserves charge that in fact leaves through the closing transistor.
     - fixed here
     - A node that loses its drive keeps its charge only from the point where its last conducting device turns off, found against the device's own threshold from the tables, and the bias grids reach two steps (0.3 V at 1.8 V) beyond both rails. The zp_nand2_1 point B falling with A low is in every direct check, and ``tests/test_floating.py`` holds its summed stack node within 0.05 V of a 100 ps transient. The thresholds are interpolated per device (``tests/test_tables.py``).
   * - The devices specification was never run, and its 1.8 V corners misfit the 3.3 V devices.
     - not built yet
     - The devices bench is to pick low, nom or high of each device's own class from the corner. The case stands on signoff/pending as ``part:devices:bench_supply_class``.

Third review: the cost of a corner
----------------------------------

Before the split of the deck was built, a reviewer who had no part in it read the proposal (a deck per command
holding only what it measures, an analysis per forked child, cache keys by bench group, records for replay) and
tried to break it. The failing cases below are the reviewer's, measured on ngspice-45 with sky130A at tt_nom_27 in
scripts on a copy of 5c25291 with the proposed decks, except the last three, which came up while the design was built.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1, overlap ramps keyed per device
     - With each device ramped on offsets of its own, the nfet_01v8 geometries alone stop at the -0.3 V gate with a time step too small at 9.3 ns, and pass with the pfet_01v8 geometries static beside them, so a key naming one device would hold a run that depends on another.
     - high
     - The ramps stay on the shared sources over the whole table bench and are cached under it. The DC sweeps are cached per device. The tables command measures every device with a grid.
     - ``tests/test_cost.py`` (adding a device keeps the DC keys and moves the ramp keys; the tables command writes every gridded device), ``tests/test_overlap.py`` on those tables.
   * - 2, idle op benches in every delay transient
     - One delay transient at a 100 ps slew took 5.8 s with the delay bench alone and 9.8 s with the 20 op benches (72 transistors) parked at 0 V beside it.
     - medium
     - Two op instances a cell, one free and one with its outputs held, and one ``op`` a point and state.
     - ``tests/test_cost.py`` (two instances for zp_nand2_1), and the instance counts in ``benchmarks/corner_cost.py``.
   * - 3, a group's shared refinement
     - A slew miss on one cell added the slew to every cell of its group, so a cell replayed from a group of its own had another index than the same cell built with the others from an empty cache, and two records could name one cell.
     - medium
     - Slews and loads are refined per cell. Each cell has one record, naming the group it was last simulated in, and is replayed from that group only.
     - ``tests/test_delay.py`` (a miss of either cell, in both orders, adds the slew to that cell alone), ``tests/test_cost.py`` (each cell takes its own last group), and the benchmark's library built as zp_inv_1 and then zp_nand2_1 against the one built from an empty cache.
   * - 4, ``--no-cache``
     - The tables live only in the cache, so ``tables --no-cache`` followed by ``cells`` would find nothing, and a record could point at runs never written.
     - medium
     - ``cells`` and ``check`` with ``--no-cache`` neither read nor write their own runs and records, and still read the tables. ``tables --no-cache`` simulates afresh and writes.
     - ``tests/test_cost.py`` (cache modes, and no replay or record under ``--no-cache``).
   * - 5, the point limit
     - The analysis runs in a child, so the parent's point count stayed 0 and the run at the limit failed.
     - low
     - The child returns its point count with the vectors.
     - ``tests/test_ngspice.py`` (the runs at and past the limit).
   * - 6, a replay that misses
     - zp_inv_1 and zp_nand2_1 were simulated together; a later ``--cells zp_nand2_1`` whose replay misses one run would simulate a new group and hit none of the group's cached runs.
     - low
     - When the cells left all belong to one missed group, that group is simulated whole.
     - ``tests/test_cost.py`` (a missed group runs whole).
   * - 7, errors in a replay
     - A replay that drops its group on any error would send a cell whose cached runs raise a ``DelayError`` to a new simulation, where the failure could vanish.
     - low
     - Only a cache miss or a cell no longer in the folder drops a replay.
     - ``tests/test_cost.py`` (a ``DelayError`` in a replay raises and nothing is simulated).
   * - 8, spare slots
     - A 24-point ladder takes 17 and 7 slots, and repeating the last load in the 10 spare slots adds switching benches.
     - low
     - A slot with no load of its own gets no alter and stays still.
     - ``tests/test_delay.py`` (a transient with three loads alters three slots; the ladder splits into 17 and 7).
   * - 9, group records on disk
     - Two commands could rewrite one record file, and a half-written record would break the next command.
     - low
     - One record file a cell, written to a temporary file and renamed, after every run of its group is cached. A garbled record fails the command and names the file, as any garbled input does (the reviewer proposed skipping it).
     - ``tests/test_cost.py`` (four garbled records fail).
   * - 10, loads of a replayed command
     - A command whose cells all replay loaded the models for nothing, 10 s a command, in every fault build and check.
     - low
     - A deck is loaded only for a group that is simulated, so such a command reports no load.
     - ``tests/test_cost.py`` (a second cells command of zp_inv_1 reports ``model loads: none`` and writes the same library).
   * - 11, what the key leaves out
     - The key held only the version string ngspice-45, so another build of it, or other start-up commands, would reuse old runs.
     - low
     - The key holds the SHA-256 of the loaded libngspice and the start-up commands.
     - ``tests/test_cost.py`` (the session's build string).
   * - 12, order of commands and a dead worker
     - The cells and check commands now need the tables in the cache, and a worker killed by a signal was reported without its task.
     - low
     - ``.ci/run`` runs ``zinc-pins tables`` after emptying the cache and before ``cells``. A worker that ends without a result is reported with its task and signal.
     - ``tests/test_cost.py`` (a worker killed by signal 9), and ``.ci/run`` with ``signoff run`` catching both faults from the copied cache.
   * - 13, loads counted twice
     - A forked child reported every load of its process, inherited ones too, so a second corner checked in one command counted the first corner's load again.
     - medium
     - A child reports only the loads it made.
     - ``tests/test_ngspice.py`` (a child forked after a load, by ``isolated`` and by ``fork_map``).
   * - 14, state left by an earlier analysis
     - Analyses ran one after another in a parent or worker, so an ``alter`` of one stayed in force for the next unless that one set it again. No figure moved from it (a ``dc`` alter left behind never reaches a ``tran``, whose first point takes the PWL value), but nothing held it, and which runs a worker had done depended on the cache.
     - medium
     - Each analysis runs in a child forked for it alone from a parent that runs none.
     - ``tests/test_ngspice.py`` (an ``op`` after an ``op`` with the input altered to 1.8 V sees the input as loaded).
   * - 15, a failed run and a corner change
     - A run that raises must leave nothing in the cache, and a table of one corner must never serve another.
     - low
     - The vectors are cached only after the child returns them whole. The corner's process, temperature and supply are in every key.
     - ``tests/test_cost.py`` (a failing run leaves no file; ss, low supply and 125 C each move every table key).

Fourth review: transients and model loads sized to what they measure
---------------------------------------------------------------------

A reviewer who had no part in the design read the proposal (one delay bench an arc, one transient a slew, input
edge and load position, ended by ngspice's ``stop when``, operating points on the delay benches, and a model file
cut from the kit's section) and the requirements, and tried to break it with runs of its own on ngspice-45 and
sky130A, on a copy of 4bba606 with scripts of the proposed decks. The cut model file and a first version of the
delay bench were already written when it read the proposal, and were changed for its findings as below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1, falling-input delays from the operating point
     - Today's falling input follows a rising edge and 8 ns of settling. From the operating point, a21oi_2 A1 (A2 high, B1 low) at 100 ps and 5 fF takes 117.680 ps against 115.553 ps (+1.84 %), xor2_1 B with A high 157.487 against 154.962 ps, and mux2i_1 S 174.615 against 173.288 ps. zp_inv_1 and zp_nand2_1 move by 0.002 ps or less, so the acceptance run cannot see it. The xor2_1 value also moves with the settle time, from 153.47 ps after 0.5 ns to 155.50 ps after 40 ns, so today's tables (8 ns) and ladders (40 ns) already disagree by about 0.5 ps.
     - high
     - Both edges now start from the operating point, the state a cell reaches once it has sat at its inputs long enough for every node to settle, and this is the stated convention (Pin method, Delay tables). The reviewer's other proposal, a conditioning edge before the measured one, would run time points that measure nothing. The kit cells, which come with a later issue, are built by this convention.
     - ``tests/test_delay.py`` (the falling input starts at 1.8 V at the operating point, with no edge before it). zp_inv_1 and zp_nand2_1 against the committed library in Cost of a corner.
   * - 2, a glitch past the last threshold
     - A buffer with a hazard pulse (tests/cases/hazard_buf, 50 ps, 0.5 fF) passes 80 % at 0.318 ns, falls back and rises for good later. The stop fires on the pulse and the bench reports 66.55 ps with no error, where the full window read at the last crossing gives 423.14 ps. A glitch across the first and 50 % thresholds only is measured at the edge.
     - medium
     - Not fixed. The reviewer's fix resumes the run for a confirmation window after the stop, which is the time after every output has passed its last threshold that the requirement rules out, at up to half the points of a transient. The case is listed as ``miss:delay:hazard_past_last_threshold``. zp_inv_1 and zp_nand2_1 are single stages.
     - ``tests/test_stop.py`` (the hazard case under a strict xfail, and its figure held to the listed one). The sign-off tool's arcs check simulates the grid points afresh.
   * - 3, a long stop line
     - With 38 ``when`` clauses (1048 characters) ngspice cut the command line, printed nothing and ran to the 8.45 ns cap. Here a line of 1284 characters was stored cut short, with garbage at its end, and never fired.
     - medium
     - The session reads the stop back with ``status`` after issuing it and raises unless the stored text equals the one sent. A run that goes on past the first point where every output is past its last threshold also raises.
     - ``tests/test_stop.py`` (a stop of 1284 characters raises, one of 164 fires), ``tests/test_delay.py`` (a run past its stop raises).
   * - 4, a fork for every transient
     - Round one of zp_inv_1 and zp_nand2_1 (646 transients) on two workers took 22.3 and 27.0 s with a child forked for each transient, 14.4 s with each worker running its share in turn with bit-identical measures, and 7.3 s for the fork machinery alone with empty tasks.
     - medium
     - A delay transient sets the PWL source and load of every bench of the deck, so it depends on nothing that ran before it. Workers are forked once per map and run such complete analyses in turn. Every other analysis still runs in a child forked for it alone, and a process that has run an analysis refuses to fork one.
     - ``tests/test_stop.py`` (four transients of zp_inv_1 and zp_nand2_1 with different slews, edges, loads and idle benches give equal measures in one worker and with a fork each), ``tests/test_delay.py`` (every bench is set in every transient), and the benchmark in Cost of a corner.
   * - 5, the time clause of the stop
     - ``stop when time > X`` is also a breakpoint. At X = 0.3 ns it added 137 time points and the run stopped being a prefix of the full run. At the ramp's start it did no harm, it fired at 0.2 ns and not after, and in a process that had run an analysis ngspice ignored it with a warning.
     - low
     - The clause is dropped. An output that starts past its last threshold stops the run at once, and the measure then finds no crossing after the ramp's start and raises.
     - ``tests/test_delay.py`` (the stop command has no time clause), ``tests/test_stop.py`` (a buffer read as an inverter raises).
   * - 6, results depend on the benches beside them
     - The worst entry against the committed library used 0.51 of the allowance (0.5 % or 0.2 ps) with both cells in one deck, and 0.74 with either cell alone. The inverter alone and beside zp_nand2_1 differed by 0.41 ps, against 0.14 ps in today's batching.
     - low
     - The acceptance comparison includes libraries built from one-cell groups.
     - Cost of a corner (the library built as zp_inv_1 and then zp_nand2_1 added, against the committed one).
   * - 7, idle benches in refinement rounds
     - 40 zp_inv_1 transients took 1.35 s alone and 2.31 s with two idle zp_nand2_1 arc benches in the deck, with values changed by 0.0025 fs or less.
     - low
     - Not fixed at first, because only a new deck for the cells that missed would leave them out, and that is a second model load. Since the kit cells every cell is a deck class of its own (Pin method, One deck per command, corner and cell), so a refinement round has no bench of another cell in its deck.
     - The cells command's progress lines name the one cell of each deck; the row ``miss:performance:idle_benches_in_refinement`` is gone from signoff/pending.
   * - 8, the cut's reading of decks and libraries
     - An X line written ``w = 2`` gave "no card of 2"; an M line naming a ``.model`` of the deck, a ``.lib tt ; comment`` header and a ``.func`` each gave an error; an ``.include`` inside a ``.subckt`` failed at load; a missing include was named without the file and line that include it, and an unterminated ``.subckt`` without its line. None of these occurs in sky130A.
     - low
     - Parameters are read with spaces around ``=``, the deck's own models count as defined, a section line may carry a comment, ``.func`` is a named block, an include inside a body is read in place, and every error names the file and line.
     - ``tests/test_models.py`` (tests/cases/cut_library).

The reviewer found no fault in these cases: the cut against the whole library for the eight devices at tt, ss and
ff (also at 125 C and -40 C), in DC sweeps and device internals, and for the kit cells dfrtp_1, conb_1, diode_2,
a21oi_2 and ebufn_4, all bit-identical; a parameter removed from the cut, which fails the load; comments that
hide names; a stopped run against the full run (1080 of 1080 values bit-identical, the stop on the first accepted
point that meets every condition); ``delete all`` clearing stops (and saves, so it goes first); the hold element
(delays moved by 0.00024 fs, held operating points within 0.5 uV of today's); positive-unate and non-unate arcs of
buf_1, mux2_1 and xor2_1 (today's code raised on the positive side of a non-unate arc); an output that never
crosses; ss_low_125 and ff_high_n40 against today's batching (0.47 and 0.43 of the allowance); the halfway check
(no misses); max_capacitance (within 0.0013 %); and the transient's start from the PWL value at time 0.

Fifth review: what a run must show before it is accepted
--------------------------------------------------------

The review after issues 17, 18 and 4, as filed in issue 23, built the five cells at tt_high_100 and ss_nom_n40,
corners no build had used: gate:direct held at all 154 figures of each, the sign-off tool's arcs check passed 160 of
160, the worst capacitance point was -1.06 %, and zp_nand2_1 B's fall Miller part was 15.9 % of 0.23 fF, inside the
floor. It then read the change from 4bba606 to 43889d3 and ran a random draw of 16 one-line changes over the delay,
model, simulator, summation, flow, Liberty and device code. Neither gave a wrong number today; they found places
where a wrong run or a wrong line would pass unseen. Each test below was run against the code with the fix taken
out (or the drawn change put back) and failed there.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test, and how it was shown failing
   * - 1, the pause rule
     - The iteration-limit line was taken as a stop's pause whenever a ``condition met`` line came before it, with no ``simulation interrupted`` line. A run that ended before every output was past its last threshold passed ``DelayBench.stopped``.
     - medium
     - The line is taken as the pause only when, after the met stop, the same command's output also says the simulation was interrupted. ``DelayBench.stopped`` raises when the last point is not past every output's last threshold.
     - ``tests/test_ngspice.py`` (met and limit with no interruption, and an interruption before the met stop, both raise): 2 cases fail with the old rule. ``tests/test_delay.py`` (a run ending back above, still on its way, or at the threshold; one of two outputs short, in both orders): 4 cases fail without the end check.
   * - 2, runs accepted under an older rule
     - The checks of a raw run (error lines, the stop read back, the point limit, equal vector lengths) ran only on a cache miss, and nothing of them was in the key, so runs passed by an older check were replayed.
     - medium
     - The key holds ``ngspice.ACCEPTANCE``, raised whenever one of those checks changes; it is 2 with this change, so every earlier run misses (Pin method, Cache).
     - ``tests/test_cost.py`` (a cached run misses once the version is raised): fails with the version left out of the key.
   * - 3, the stop line shown
     - Pin method (Delay tables) showed ``stop when time > 2e-10 when ...``, a time clause the code no longer writes (fourth review, finding 5).
     - low
     - The line shown is the stop of the cells command's bench for zp_inv_1 and zp_nand2_1 at tt_nom_27.
     - ``tests/test_delay.py`` (builds that bench's first ladder transient and compares its stop with the document's): fails on the old document.
   * - 4, a header with no ``process``
     - With ``or`` changed to ``and`` in the header's operating-conditions test, a kit header with no ``process`` raised a bare KeyError later.
     - low
     - None needed; the test was missing.
     - ``tests/test_liberty.py`` (a copy of the kit's tt_025C_1v80 header without its ``process`` line raises the LibertyError naming it): fails with ``and``.
   * - 5, a tail at its settle bound
     - With ``<`` changed to ``<=`` in ``settled``, a tail equal to its bound was settled; the limit tests sat 0.5 % either side.
     - low
     - None needed; the test was missing.
     - ``tests/test_charge.py`` (a tail equal in floating point to the fraction of the charge, and one equal to the floor, are not settled; one ulp more is): each fails with its ``<=``.
   * - 6, the unit of Cox
     - The devices table's legend could give Cox in F/m^3 with every test passing.
     - low
     - None needed; the test was missing.
     - ``tests/test_devices.py`` (the legend gives Cox in F/m^2 beside a Cox of 0.00832): fails with F/m^3.
   * - 7, transients outside the map
     - With its map function dropped, ``delay.characterise`` ran every transient in the parent: a byte-identical library at 3.4 times the time (35.5 s against 10.4 s, two cells at tt_nom_27, 2 cores).
     - low
     - None needed; the test was missing.
     - ``tests/test_delay.py`` (every transient of a characterisation runs inside the map it is given): fails with the map dropped.

Sixth review: checks that share code with the figures they judge
-----------------------------------------------------------------

The review after issues 23, 5 and 6, as filed in issue 28, ran the kit-cell path on kit cells that no build had
used and read the change from 43889d3 to faa8597. It found checks that reached a written figure through the code
that wrote it, so a fault there moved both sides. The checks now live in zinc_pins/checks/ and import nothing that
computes a written figure (Pin method, Checks). Each test below was run against the code at faa8597, or a fault
patch was applied to it, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test, and how it was shown failing
   * - 1, gate:direct reduced the direct runs with ``flow.pin_figures``
     - With ``swing_counted_twice`` applied, a zp_inv_1 case wrote 1.500 / 1.650 fF against a true 3.000 / 3.300 fF and gate:direct reported no row past the bound.
     - high
     - The direct check reduces its runs itself: per edge the largest switching charge over side states, capacitance as the larger edge. The planted fault ``least_switching_side`` (the least switching charge instead of the largest) is a ``[[fault]]`` of signoff/zinc_pins.toml on zp_nand2_1.
     - ``tests/test_check.py`` (``least_switching_side`` and ``swing_counted_twice`` applied to a copy of the product, which writes zp_nand2_1's library and report from fixed figures, must leave capacitance rows past the bound). With ``least_switching_side`` applied to faa8597, ``zinc-pins check`` on zp_nand2_1 at tt_nom_27 printed gate:direct PASS (34 figures, none past the bound); with the fix it prints gate:direct FAIL (38 figures, 10 past the bound).
   * - 2, the direct benches took their points from the summation
     - ``direct.py`` imported ``points``, ``EDGES``, ``held_outputs`` and ``port_node`` from summation.py, so a side state that the summation forgot was never simulated either.
     - high
     - The direct check enumerates its pins, edges, side states and held outputs from the netlist and the functions, and a point that the report of summed charges lacks fails it. The Liberty function evaluator stays in logic.py, and the product's side-state code moved to sides.py.
     - ``tests/test_check.py``: the walk of every import of the checks, also those inside functions, finds no product module (at faa8597 it finds flow, summation, tables and others from check.py, direct.py, kitcheck.py and standin.py); ``side_state_dropped`` (tests/cases/check/) applied to a copy must raise ``no summed figure``. With that patch applied to faa8597, ``zinc-pins check`` on zp_nand2_1 printed gate:direct PASS on 22 figures, the B-high and A-high points never run.
   * - 3, the stand-in bench ran through the product's delay bench
     - With ``ramp_of`` changed to return the 0 to 100 % time, the stand-in's source changed with the product's (``... 2.67052e-09 1.8`` became ``... 2.48231e-09 1.8``).
     - high
     - zinc_pins/checks/standin.py writes its own deck text from the netlist, the library's thresholds and the pull convention, and reads tables with its own interpolation. Its deck is byte-identical to the old one on the three committed libraries of faa8597.
     - ``tests/test_standin.py`` (``ramp_full_swing`` in tests/cases/standin/ applied to a copy must leave the deck unchanged): fails on faa8597's code, where the first OE ramp end moves from 2.67052e-09 to 2.48231e-09.
   * - 4, the written Miller part had no side state
     - A kit cell that no build had used wrote miller_rise_capacitance +0.373 fF where the direct runs' own pick of side state gave -0.471 fF, the two switching charges lying within the summation's error of each other.
     - high
     - The writer names the side state of each Miller part (``miller_rise_when``, ``miller_fall_when``), and gate:direct compares the Miller part with the direct run at that side state, and the named side state's switching charge with the largest.
     - ``tests/test_miller_side.py``: zp_xor_case (tests/cases/miller_side/), whose pin A switches within 1.2 % at B low and B high with Miller parts of -0.52 and +0.45 fF, built and checked at tt_nom_27 with no miss; at faa8597 its library has no ``miller_rise_when`` and the test fails. ``tests/test_check.py`` holds the compare at the named side, with the sums and the direct runs picking different side states.
   * - 5, gate:kit judged only the median
     - With every ebufn_4 figure written ten times too large, gate:kit passed at 12.81 %, and the +833 % figure was printed and not judged.
     - medium
     - Every figure must also lie within a factor of 2 of the kit's, and the report gives each cell's median and worst figure beside the whole.
     - ``tests/test_kitcheck.py`` (ratios 0.499 and 2.001 fail, 0.5, 0.501, 1.999 and 2.0 pass; the worst per cell in both orders; the ten-times case). The ten-times library gives gate:kit PASS at faa8597 and gate:kit FAIL with 6 figures outside now.

Seventh review: A to PAD, an accuracy check on the pending list, and refinement between centres
-----------------------------------------------------------------------------------------------

The review after issue 28, as filed in issue 29, read the pending list, the refinement rounds and the planted
faults, and drew one-line changes at random over the product. Each test below was run against the code at
f4f195a, or with the changed line put back, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test, and how it was shown failing
   * - 1, A to PAD was not in the libraries
     - An integrator's STA could not time the interface's output through the pad driver (``miss:iobuf:a_to_pad_arc``).
     - high
     - A to PAD is written at the three corners, indexed by total net capacitance like PAD's other tables. The iobuf_arcs bench runs its tables with the others, 28 entries a corner where it ran 20.
     - ``tests/test_iobuf.py``, its decks run on the libraries of b6e320e: the tt_nom_27 entry at 144.40 fF and 122 ps against a plain deck with 93.30 fF added (334.488 ps against 334.455 ps); with PAD's 51.10 fF counted twice or not at all the deck moves +9.26 % and -10.42 %, past the test's 2 %. OpenSTA times A to PAD alone at 10 fF on the port at each corner, within 0.27 % of a plain deck in delay and slew, both edges. On f4f195a's libraries the OpenSTA tests fail and the plain-deck tests stop with "has no A to PAD arc".
   * - 2, an accuracy check stood on the pending list
     - The RC cells of tests/test_stop.py read 0.033 % and 0.035 % early against their 0.02 % as strict xfails (``miss:delay:rc_hand_values``), and .ci/run refused only arcs, reference and gate: rows. The same gap let ``miss:devices:gate_fit_pfet_01v8`` stand, a figure held to a second simulation.
     - high
     - The delay benches write the input ramp as four collinear pieces. ngspice scales its step error to a node's level, so an output leaving the supply rail took four steps across a 17 ps ramp and came out 0.37 mV low for good, at reltol 1e-3 and 1e-4 alike (benchmarks/ramp_pieces.py on 5f8ebba's code). The gate fit is now minimax on relative misfits (devices.md, Benches). tests/accuracy.toml lists our accuracy checks: tests/conftest.py refuses an xfail or skip on them, and .ci/pending_rows fails .ci/run on a pending row whose item is one of them or that names one of their tests.
     - ``tests/test_stop.py`` with no xfail: with the ramp in one piece (``RAMP_SEGMENTS = 1``) both cases fail again at 706.788 and 692.916 ps. ``tests/test_devices_sim.py``: pfet_01v8 at 1 by 0.15 um is 1.79 % low, where f4f195a's fit was 2.33 % low. ``tests/test_ci.py``: .ci/pending_rows on f4f195a's pending list exits 1 and names both rows, and an accuracy check with an xfail or skip fails the pytest session.
   * - 3, refinement read only the centres
     - On delay = 100 + 10 x^2 - 10 y^2 + 20 y ps the centre is exact and the table 9.1 % off halfway along either axis, and ``refine`` returned no miss.
     - medium
     - After a round's grid and centres, each table's second differences predict the chord's error halfway along each axis, and that point is simulated where the prediction is at least half the bound. A miss there adds that axis's point. A cell that still misses after the third round is left out of the library with its worst miss in the comments, where the corner used to stop.
     - ``tests/test_delay.py``: the saddle misses along both axes (at f4f195a there is no axis point and no miss), the prediction just past and short of half the bound (8.34 and 8.32 ps of curvature), and a build whose refine keeps missing writes the library without zp_inv_1 and names it. The cells step went from 375 to 387 s and the kit_cells step from 510 to 533 s on 2 cores, with 478 and 446 axis points.
   * - 4, the bare-junction fault was swapped out
     - The fault was tried on a21oi_2, not caught, and replaced by two that are.
     - medium
     - ``tests/faults/bare_junction_dropped.patch`` is back. It moves no written figure at the three kit corners, and gate:direct catches it on mux2i_1 at tt_025C_1v80 and ss_100C_1v60 only, so it is a ``[[fault]]`` of signoff/kit_cells.toml there and ``miss:kitcells:bare_junction_dropped`` gives the rest.
     - ``tests/test_kitcells.py`` applies it to a copy and holds the shift of mux2i_1 A0 rise when A1&S (0.0228 fF) and the unchanged largest figures. Two older tests there passed with the patch, since ``pytest.approx`` keeps an absolute tolerance of 1e-12 when only ``rel`` is given, which passes any two charges. That tolerance is now 0 in every comparison of charges, times and fitted figures in tests/.
   * - 5, two one-line changes survived every test
     - The load ladder's extension starting from its second-to-last load, and ``commands - [...]`` in ``DelayBench.start_levels``.
     - medium
     - None needed in the product; the tests were missing. The ladder test had the same approx tolerance, which passed the changed line's loads, up to 0.85 pF off.
     - ``tests/test_delay.py`` (the extension's loads at the ladder's ratio from its last load, to 1e-9): fails with ``coarse[key][-2]``. ``tests/test_inout.py`` (a disable transient's first analysis is one step with the transient's own alters, and its stop sits 0.18 V from that run's first point): fails with ``commands - [...]``.
