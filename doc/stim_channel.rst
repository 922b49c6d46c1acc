Stimulator channel
==================

The channel drives a pair of electrodes with trains of short current packets drawn from its own storage
capacitor, so that no current flows between the electrodes and the global supply while a packet is under
way. Its global section sits on ``VDDH`` and ``GND``, its isolated section on ``VDDI`` and ``GNDI``. The
sizing rules and the packet sequence are those of the stimulator paper (Sections II and III), as kolpak
applies them from ``specs/stim_channel.toml``.

The channel ``stim_channel`` is a schematic of four cells and the storage capacitor ``C_S``. Only ``stim_sink``
is laid out so far, so the channel's rows are judged on its schematic and stay in ``signoff/pending`` until the
channel's layout exists.

.. list-table::
   :header-rows: 1

   * - cell
     - section
     - contents
   * - ``stim_power``
     - global
     - power switches ``S_VDDH`` and ``S_GND``, reference switch ``S_REF`` with its dummy load, their drivers
   * - ``stim_sink``
     - isolated
     - sampled 1:10 mirror, cascode, steering pair
   * - ``stim_ramp``
     - isolated
     - ramp generator between ``PKT`` and the steering gates
   * - ``stim_bridge``
     - isolated
     - H-bridge with keepers, pre-connects and the sequencing of ``BRIDGE``

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - section
     - direction
     - description
   * - VDDH
     - global
     - supply
     - 3.0 V to 3.6 V
   * - GND
     - global
     - supply
     - ground and substrate
   * - CONN
     - global
     - input
     - high joins the isolated rails to the supply and passes ``IREF`` to the sink
   * - IREF
     - global
     - input
     - reference current, 10 uA sourced into the pin
   * - VDDI, GNDI
     - isolated
     - inout
     - storage rails, the plates of ``C_S``
   * - SINK_EN
     - isolated
     - input
     - high turns the sink's output cascode on
   * - SAMPLE
     - isolated
     - input
     - high closes ``S_H``
   * - BRIDGE
     - isolated
     - input
     - high closes the diagonal that ``PHASE`` selects, softly; low opens all four switches
   * - PKT
     - isolated
     - input
     - high ramps the sink current into the bridge
   * - PHASE
     - isolated
     - input
     - low closes the cathodic diagonal (``E1`` to ``OUT``, ``E2`` to ``VDDI``), high the anodic one
   * - E1, E2
     - isolated
     - inout
     - electrodes

The isolated inputs are referenced to ``GNDI`` and ``CONN`` to ``GND``. Every bench drives them with 1 ns edges.

Packet sequence
---------------

One packet takes the intervals below, with ``SAMPLE`` high and ``CONN`` high whenever the channel is connected.
kolpak measures the bridge times and the ramp's delays over the crossings and keeps them in
``build/stim_channel/sizes.json`` (``stim_channel.window``). The benches and the storage bound take their edges
from the same function, ``render.channel_timing``.

.. list-table::
   :header-rows: 1

   * - interval
     - length
     - edges
   * - hold
     - ``pulse.hold_ns``
     - ``SAMPLE`` falls
   * - isolate
     - ``pulse.isolate_ns``
     - ``CONN`` falls
   * - bridge on
     - slowest connect of the bridge
     - ``BRIDGE`` rises; ``PKT`` rises ``early`` before the end of this interval
   * - packet
     - ``pulse.packet_ns`` less ``lead``
     - ``PKT`` high
   * - tail
     - slowest return of the current to the dump branch
     - ``PKT`` falls
   * - bridge off
     - slowest open of the bridge
     - ``BRIDGE`` falls
   * - reconnect
     - ``pulse.reconnect_ns``
     - ``CONN`` rises, then ``SAMPLE``

``early`` is the least delay, over the crossings, from ``PKT`` to 1 % of the packet current, so the current never
starts before the bridge is on. ``lead`` is the least difference between the delays of the current's falling
and rising edges at half height, so the current is ``pulse.packet_ns`` wide at half height or wider. The isolated
window runs from the fall of ``CONN`` to the end of reconnect.

Sink
----

The sink is a wide-swing cascoded NMOS mirror with a ratio of 1:10. Every NMOS sits in one isolated p-well
(nBuLay under a closed n-well ring on ``VDDI``, taps on ``GNDI``), and the PMOS devices sit in n-well on
``VDDI``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDDI
     - inout
     - isolated supply, n-well ring and nBuLay
   * - GNDI
     - inout
     - isolated ground, p-well taps and the bottom plate of ``C_H``
   * - IREF
     - input
     - reference current, 10 uA sunk into the reference branch while the channel is connected
   * - SINK_EN
     - input
     - high turns the output cascode on
   * - SAMPLE
     - input
     - high closes ``S_H``, so the output gates follow the reference
   * - DUMP
     - input
     - fixed gate bias of ``dump``, from the ramp generator
   * - STEER
     - input
     - gate of ``steer``, ramped through the ``DUMP`` level to move the current from the dump branch to ``OUT``
   * - BIASP
     - output
     - gate of the PMOS mirror ``pd`` and ``ps``, so that the ramp generator can mirror the 10 uA bias
   * - OUT
     - output
     - sink current towards the H-bridge

``IREF`` flows through the reference cascode ``casr`` into ``ref``, whose gate is tied to the top of
``casr``, so the reference device sits at the same drain voltage as the output devices. ``S_H`` copies the
reference gate onto ``C_H`` and the gates of ``out`` (10 units) and ``bo``. A half-width dummy switch on the
held side, driven by the inverse of ``SAMPLE``, takes back most of the channel charge that ``S_H`` releases
when it opens. ``bo`` draws one unit of current through a PMOS mirror into the diode ``cb``, whose gate
voltage biases both cascodes, so the cascode bias is derived from the held gate and needs no second hold
capacitor. ``SINK_EN`` passes that bias to the output cascode or pulls its gate to ``GNDI``. The reference
branch keeps its own cascode bias, so ``IREF`` always has a path while the channel is connected.

The mirror and its cascode conduct from before ``SAMPLE`` opens until after the packet (review finding R1).
Between packets the current flows through ``dump`` into ``VDDI``. The gate of ``dump`` sits at a fixed bias
(``DUMP``) and the gate of ``steer`` is ramped through it by ``stim_ramp``, so the pair moves the current as a
differential pair whose transfer window sits at a known level, whatever the electrode voltage.

Sizing
~~~~~~

kolpak sizes the sink at every crossing of process (tt, ss, ff, sf, fs), supply (3.0 V to 3.6 V),
temperature (-20 °C to 85 °C) and capacitor corner, and takes the worst. Each bound is divided once by its
margin from the specification.

.. list-table::
   :header-rows: 1

   * - part
     - rule
   * - mirror ratio
     - packet current over ``IREF``, a whole number
   * - ``cb``
     - the widest device that keeps the output mirror's drain at its saturation voltage times the headroom
       margin
   * - ``dump``, ``steer``
     - drop at the packet current at most the steering budget over its margin, with the gate at ``VDDI``
       after the largest droop and the source at the cascode drain. In the channel the gate of ``steer`` tops
       out at the ramp's upper clamp (2.2 to 2.3 V above ``GNDI``), not at ``VDDI``; the headroom bench runs
       with the ramp generator and covers that.
   * - ``S_H``
     - the narrowest switch that settles the held gate within the first settling window over its margin
   * - ``C_H``
     - the hold rule: the step of the held gate from the channel charge and overlap of ``S_H``, over
       ``C_H`` plus two thirds of the held gate capacitance, times ``gm/Id`` of the mirror, at most the hold
       budget over its margin. The dummy switch is given no credit.

Layout
~~~~~~

``kolpak layout`` writes the sink as Magic Tcl and Magic builds it in batch. Every NMOS is placed in one
tub with nBuLay under it alone, inside a closed n-well ring 1.6 um wide whose n+ tie is contacted all round on
``VDDI``. Every NMOS row has its own contacted p+ tap strip on ``GNDI``. The PMOS row lies above the ring, in
n-well merged with it.

The mirror is drawn in two point-symmetric rows with a dummy at each end of each row, and every unit is split
into two fingers of half its width, so that the single ``ref`` and ``bo`` units can share the centroid of the
``out`` units in both directions. The cascodes form a row of their own with ``casr`` in the middle and a
dummy at each end. The plates of ``C_H`` lie over the devices on a 3 by 2 grid, with their bottom plates on
``GNDI`` between the devices and the held gate. The ports are labelled on Metal3 along the bottom edge. A port
with no device in the mirror or cascode rows reaches that edge beyond the far end of the held gate's tracks,
and the tub is widened by whole spine pitches when these spines need more room (one pitch a side for the sized
sink, which stays inside the outline of the plates). ``BIASP`` comes down through the mirror rows from ``bo``
and keeps at least one free spine position from the ``GNDI`` spines that flank the held gate. The cell has no
substrate tie, because the channel's p+ ring will provide it.

Benches
~~~~~~~

The sink benches drive the control inputs with 1 ns edges from sources referenced to ``GNDI``, and
``stim_ramp`` (schematic) drives the steering pair from ``PKT``. ``OUT`` is held at the headroom left after the
largest droop with 1.5 V across the electrode and the bridge drop, which is ``vdd - 2.1 V``.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - figures
   * - ``sink_packet``
     - one packet after a 4 us sample and a 25 ns hold, run once with the bias held and once with
       ``SAMPLE`` high throughout
     - ``i_packet_ua``, ``i_tracking_ua``, ``hold_error_pct``
   * - ``sink_headroom``
     - operating point with ``VDDI`` at ``vdd - 0.5 V``
     - ``i_out_ua``, ``i_dev_pct``

Results
~~~~~~~

The sink's rows after extraction with resistance, from ``signoff run signoff/stim_channel.toml`` in the CI run
recorded in ``doc/ci_budget.rst``. The cell measures 5569 um2 and carries 387 fF of wiring.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``sink_hold_error`` (%)
     - at most 0.5
     - 0.006
     - 0.009
     - 0.024
   * - ``sink_headroom_current`` (%)
     - at most 5
     - 0.016
     - 0.041
     - 0.017

On the schematic the hold error reads 0.08 % at tt and 0.11 % at fast (``signoff sim`` with ``--schematic``).
The extracted figure is lower. The cause has not been found. The comparison of the hold rule with this bench is
still to come with the channel's predictions.

Parts still to come
-------------------

The following rules come from the second review of the plan and apply to parts that are not built yet.

* The H-bridge takes a ``GNDI``-referenced enable that opens all four switches whenever ``CONN`` is high, so
  the electrodes of two channels are never joined through ``VDDH`` between packets. A two-channel train of 20
  packets checks each electrode's net charge.
* A ramp generator on the isolated rails sits between ``PKT`` and the steering gates and is sized by the ramp
  rule ``t_R >= 40*k*R_s*C_P`` at every crossing. Every bench drives ``PKT`` with 1 ns edges, so no bench edge
  makes the ramp.
* The crosstalk bench has a case with 1.5 V across one electrode and fails when a power-switch junction
  conducts. The power switches get wells and off-state gate levels that block the resulting rail excursion.
