CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. It does not in this release. Since the whole channel
is laid out, sign-off simulates every channel bench on the channel extracted with resistance, and one run of a
bench takes two to five times as long as on the schematic. The figures below come from two runs of ``.ci/run``
on clean clones of commit 63c13ab beside ``../shared``, with ``CI=true`` and an empty ``HOME``, started together
on this project's 8-core machine: one under ``taskset -c 0,1`` (two cores) and one under ``taskset -c 2-7``
(six cores). Stage times are read from the times of the files each stage writes and from signoff's own times.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - minutes on 2 cores
     - minutes on 6 cores
   * - install
     - ``apt-get`` and ``pip install -e '.[test]'``
     - 0.4
     - 0.3
   * - build
     - ``make`` from an empty ``build/``: sizing with its probes, render, Magic for the five cells,
       ``signoff extract`` of the channel with resistance, the benches with the channel's well junction,
       predictions
     - 12.7
     - 7.4
   * - pytest
     - ``python3 -m pytest -q``, 983 tests; the crosstalk prediction test runs one packet of two extracted
       channels, 6 to 9 minutes of one core, and pytest runs its tests one after another
     - 10.6
     - 10.1
   * - sign-off
     - ``signoff run signoff/stim_channel.toml`` (lock, drc, lvs, pex, spec, faults)
     - more than 88 (pex 3.6, spec 71.6, faults more than 11), stopped
     - 44.5 (pex 3.4, spec 29.4, faults 15.1)
   * - whole run
     - ``bash .ci/run``
     - more than 112, stopped in the faults stage
     - 62.3, ``SIGNOFF OPEN``, exit 0

The six-core run ended green: every failing item is an open row of ``signoff/pending``, and all 8 faults were
caught. On two cores the build and the sign-off stages scale with the cores, pytest does not. The two-core run
was stopped at 112 minutes, in the faults stage.

A third run, of commit 16bfc1d (the same sources with this document and ``signoff/pending`` reworded) under
``taskset -c 2-7``, ended its spec stage in ``ERROR`` after 26.5 minutes: the packet, compliance and train
benches at fast stopped with "Timestep too small" at 2 ns on that run's extraction of the same layout
(``doc/stim_channel.rst``, Channel benches). The one-channel benches have stepped at most 1 ns since, which
makes them slower than the runs in the tables, and no whole run of ``.ci/run`` was made at 1 ns.

The project's CI run of commit 157e952, at 1 ns, ended after 48 minutes with the spec stage in ``ERROR``: sample
26 of the train found no operating point (doc/stim_channel.rst, Channel benches). Its spec stage took 24.2
minutes and its faults stage 12.3, with all 8 faults caught. The one-channel benches now start from nodesets of
the schematic's operating point. At 1 ns the train's 41 runs at tt took 91 minutes of CPU time in all
(``signoff sim signoff/stim_channel.toml train --corner tt --samples 40`` on eight cores, 14.8 minutes), so
the mismatch samples alone need about 45 minutes on two cores.

Run time of the sign-off benches in a sign-off run on all eight cores of this machine, with pytest running
beside it (wall time of each ngspice run, from its deck and log files):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes a run
     - minutes in all
   * - ``train``, 40 mismatch samples
     - 40
     - 1.7
     - 67.8
   * - ``excursion``
     - 3
     - 8.4
     - 25.2
   * - ``crosstalk``
     - 3
     - 8.2
     - 24.7
   * - ``droop`` under the faults ``storage_quartered`` and ``sgnd_halved``
     - 6
     - 4.1
     - 24.5
   * - ``droop``, ``compliance``, ``train``, ``isolation``, ``packet``
     - 15
     - 1.0 to 1.9
     - 20.7
   * - ``sink_packet``, ``switch_leak``, ``sink_headroom``
     - 9
     - under 0.6
     - 2.5

What was changed for the budget, each with the runs that set it:

* The channel benches run at ``reltol`` 1e-3 with a largest step of 1 ns (2 ns for two channels). At 1e-4
  with 5 ns, the setting of the previous release, the extracted channel stopped with "Timestep too small" in
  some runs, and CI failed on two of them. At 1e-3 with 5 ns more runs stopped (5 of 20 mismatch runs of the
  train), and at 2 ns none of those 20 did, at about twice the run time of 5 ns (doc/stim_channel.rst,
  Channel benches), but three runs of another extraction did. The tables above are at 2 ns.
* The channel benches start enabled and sampling from the operating point, with the first hold at 500 ns.
  The sink's own first settling stays in the ``sink_packet`` bench.
* The crosstalk and excursion benches run one packet of each channel, and the compliance bench three loads
  (0.1, 0.8 and 1.5 V across the electrode).
* Every run uses ngspice's KLU solver (``[spice] options``), except the benches of two channels and the
  isolation bench, for which KLU finds no operating point.

A trial that ran the train's anodic phase in the slot right after the cathodic one, which would have cut the
train by a third, moved the charge mismatch to 3 to 5 % (doc/stim_channel.rst, Open items), so the train keeps
its empty period. The 40 mismatch samples stay the largest part of the spec stage, and the fault
``tau_swapped`` runs the crosstalk prediction test, one packet of two extracted channels, twice.

Bench time limits
-----------------

Each bench's ``minutes`` in ``signoff/stim_channel.toml`` was set for the extracted channel before this release
and was not changed. The longest run of each bench in the two runs above:

.. list-table::
   :header-rows: 1

   * - bench
     - longest run, minutes
     - minutes
   * - ``packet``
     - 1.53 on two cores
     - 8
   * - ``compliance``
     - 2.53 on six cores
     - 10
   * - ``droop``
     - 2.92 on two cores
     - 10
   * - ``train``
     - 1.94 on six cores
     - 6
   * - ``crosstalk``, ``excursion``
     - 7.72 and 8.24 on six cores
     - 20
   * - ``isolation``
     - 2.44 on six cores
     - 6
   * - ``sink_packet``, ``sink_headroom``, ``switch_leak``
     - 0.80, 0.02 and 0.14 on six cores
     - 6, 1 and 5
