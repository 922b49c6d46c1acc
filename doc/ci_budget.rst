CI budget
=========

CI must end within 60 minutes on a machine with 2 cores. The figures below come from one run of ``.ci/run`` on
a clean clone of commit 96dc538 beside ``../shared``, with ``CI=true``, an empty ``HOME`` and ``taskset -c 0,1``
on this project's 8-core machine, so only two cores were used. The whole run took 23.8 minutes and exited 0.
Stage times are read from the run's log, each bench's from the times of its deck and its log.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - minutes on 2 cores
   * - install
     - ``apt-get`` and ``pip install -e '.[test]'``
     - 0.5
   * - build
     - ``make`` from an empty ``build/``: device tables, 45 sink probes, 15 bridge probes, twice 20 ramp probes,
       3 ``C_sub`` probes, render, Magic, predictions
     - 8.8
   * - pytest
     - ``python3 -m pytest -q``, 529 tests, with the two droop benches of the prediction test
     - 1.3
   * - sign-off
     - ``signoff run signoff/stim_channel.toml`` (drc 0.8, pex 0.6, spec 8.1, faults 5.1)
     - 13.2
   * - whole run
     - ``bash .ci/run``
     - 23.8

The spec stage runs six benches at three corners. The fault stage re-sizes the channel in each of three copies;
kolpak reuses every probe run whose deck and files are unchanged, so a copy re-runs only what its patch moves.

Bench time limits
-----------------

Each bench's ``minutes`` in ``signoff/stim_channel.toml`` is at least three times its longest run in the timed
run above, where two runs shared the two cores.

.. list-table::
   :header-rows: 1

   * - bench
     - longest run, minutes
     - minutes
   * - ``sink_packet``
     - 1.5
     - 6
   * - ``sink_headroom``
     - 0.03
     - 1
   * - ``packet``
     - 0.6
     - 5
   * - ``compliance``
     - 2.5
     - 10
   * - ``droop``
     - 0.9
     - 5
   * - ``switch_leak``
     - 0.1
     - 5
