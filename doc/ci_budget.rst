CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. It does not in this release: the latest clean run on
two cores took 95 minutes (commit 58e6196), and the one before the benches started from nodesets 134 minutes. Since the whole channel is laid out, sign-off simulates every channel bench on the channel
extracted with resistance, and one run of a bench takes two to five times as long as on the schematic. The
one-channel benches step at most 1 ns, because larger steps stop ngspice on the extracted channel
(doc/stim_channel.rst, Channel benches), and at that step the train's 43 runs alone take 80 to 90 minutes of
one core.

The figures below come from three runs of ``.ci/run`` on clean clones beside ``../shared``, with ``CI=true``
and an empty ``HOME``, on this project's 8-core machine: commit 4822f0e under ``taskset -c 0,1`` (two cores)
and under ``taskset -c 2-7`` (six cores), started together, and commit f6f6a91 under
``taskset -c 2-7`` while the two-core run still went on. Runs outside CI shared the six cores with the first
six-core run. Commit 58e6196, which splits the sizing by cell and leaves every size, deck and layout as it was,
was run the same way, under ``taskset -c 0,1`` beside ``../shared`` and under ``taskset -c 2-7`` in a
``mktemp`` folder, started together, so the two-core run had the machine to itself only after the six-core run
ended at 46 minutes. Stage times are read from the times of the files each stage writes and from signoff's own
times.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - 4822f0e, 2 cores
     - 4822f0e, 6 cores
     - f6f6a91, 6 cores
     - 58e6196, 2 cores
     - 58e6196, 6 cores
   * - install
     - ``apt-get`` and ``pip install -e '.[test]'``
     - 0.3
     - 0.3
     - 0.3
     - 0.1
     - 0.1
   * - build
     - ``make`` from an empty ``build/``: sizing with its probes, render with the benches' starting operating
       points, Magic for the five cells, ``signoff extract`` of the channel with resistance, the benches with
       the channel's well junction, predictions
     - 13.3
     - 6.9
     - 5.9
     - 7.1
     - 4.3
   * - pytest
     - ``python3 -m pytest -q`` (997, 1004 and 1033 tests); the crosstalk prediction test runs one packet of two
       extracted channels, and pytest runs its tests one after another
     - 11.7
     - 12.0
     - 8.4
     - 6.0
     - 5.8
   * - sign-off
     - ``signoff run signoff/stim_channel.toml`` (lock, drc, lvs, pex, spec, faults)
     - 108.3 (pex 3.5, spec 85.6, faults 22.7)
     - 58.7 (pex 3.1, spec 44.2, faults 14.5)
     - 37.2 (pex 2.1, spec 27.4, faults 9.8)
     - 81.7 (pex 2.2, spec 62.9, faults 18.7)
     - 35.8 (pex 1.8, spec 24.8, faults 11.0)
   * - whole run
     - ``bash .ci/run``
     - 133.7, ``SIGNOFF OPEN``, exit 0
     - 78.0, ``SIGNOFF OPEN``, exit 0
     - 51.5, ``SIGNOFF OPEN``, exit 0
     - 94.9, ``SIGNOFF OPEN``, exit 0
     - 46.0, ``SIGNOFF OPEN``, exit 0

Every run ended green: each failing item is an open row of ``signoff/pending``, and all 8 faults were caught.
In the first six-core run the isolation bench at fast did not finish within its 6 minutes under the load of
the runs beside it, and in the other four it ended on the false rail that its pending row names. On two cores
the build and the sign-off stages scale with the cores, pytest does not.

Earlier runs: commit 63c13ab at 2 ns took 62.3 minutes on six cores, and on two cores it was stopped at 112
minutes in the faults stage. A run of 16bfc1d ended its spec stage in ``ERROR`` on three timestep stops at
fast on 2 ns, which is why the one-channel benches step at most 1 ns. The project's CI run of 157e952 at 1 ns
ended after 48 minutes in ``ERROR`` because sample 26 of the train found no operating point; the benches have
started from nodesets of the schematic's operating point since (doc/stim_channel.rst, Channel benches).

Run time of the sign-off benches in the run of f6f6a91 on six cores (wall time of each ngspice run, from its
deck and log files) and, for the train, in the two-core run of 4822f0e:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run, median
     - minutes in all
   * - ``train``, tt, slow, fast and 40 mismatch samples
     - 43
     - 1.82 (2.08 on two cores)
     - 78.8 (89.4 on two cores)
   * - ``excursion``
     - 3
     - 6.07
     - 17.7
   * - ``crosstalk``
     - 3
     - 6.10
     - 17.8
   * - ``droop``
     - 3
     - 2.79
     - 8.4
   * - ``compliance`` (three loads a run)
     - 3
     - 2.19
     - 6.6
   * - ``packet`` (two transients a run)
     - 3
     - 1.39
     - 4.2
   * - ``isolation``
     - 3
     - 0.72
     - 3.4
   * - ``sink_packet``, ``switch_leak``, ``sink_headroom``
     - 9
     - under 0.6
     - 2.0

The faults ``storage_quartered`` and ``sgnd_halved`` each rebuild, extract and run ``droop`` again, and the
fault ``tau_swapped`` runs the crosstalk prediction test, one packet of two extracted channels, twice.

What was changed for the budget, each with the runs that set it:

* The channel benches run at ``reltol`` 1e-3 with a largest step of 1 ns. At 1e-4
  with 5 ns, the setting of an earlier release, the extracted channel stopped with "Timestep too small" in
  some runs, and CI failed on two of them. At 1e-3 with 5 ns more runs stopped (5 of 20 mismatch runs of the
  train), and at 2 ns none of those 20 did, at about twice the run time of 5 ns (doc/stim_channel.rst,
  Channel benches), but three runs of another extraction did, and the crosstalk bench of two channels stopped
  at 2 ns on two more (commits db6a9bb and ee81bb8).
* The channel benches start enabled and sampling from the operating point, with the first hold at 500 ns.
  The sink's own first settling stays in the ``sink_packet`` bench.
* The one-channel and the two-channel benches start from nodesets of the schematic's operating point, which
  cut the operating point of two extracted channels from 74 s of gmin stepping to 7 s.
* The crosstalk and excursion benches run one packet of each channel, and the compliance bench three loads
  (0.1, 0.8 and 1.5 V across the electrode).
* Every run uses ngspice's KLU solver (``[spice] options``), except the benches of two channels and the
  isolation bench. KLU finds no operating point for the isolation bench, and for two channels it found one from
  the nodesets but stopped the transient 0.2 ns in.

A train with its anodic phase in the slot right after the cathodic one would cut the train by a third, but its
second packet carries about 3.5 % more charge than the first (doc/stim_channel.rst, Open items), so the train
keeps its empty period.

Bench time limits
-----------------

Each bench's ``minutes`` in ``signoff/stim_channel.toml`` was set for the extracted channel before this release
and was not changed. The longest run of each bench in the runs of 4822f0e on two cores and f6f6a91 on six:

.. list-table::
   :header-rows: 1

   * - bench
     - longest run, minutes
     - minutes
   * - ``packet``
     - 2.51 on two cores
     - 8
   * - ``compliance``
     - 3.03 on two cores
     - 10
   * - ``droop``
     - 4.31 on two cores
     - 10
   * - ``train``
     - 2.81 on two cores
     - 6
   * - ``crosstalk``, ``excursion``
     - 6.13 and 6.45 on two cores
     - 20
   * - ``isolation``
     - 2.07 on six cores (its fast run did not finish within 6 minutes in the loaded six-core run of 4822f0e)
     - 6
   * - ``sink_packet``, ``sink_headroom``, ``switch_leak``
     - 0.64, 0.02 and 0.18 on two cores
     - 6, 1 and 5
