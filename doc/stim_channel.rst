Stimulator channel
==================

The channel drives a pair of electrodes with trains of short current packets drawn from its own storage
capacitor, so that no current flows between the electrodes and the global supply while a packet is under
way. Its global section sits on ``VDDH`` and ``GND``, its isolated section on ``VDDI`` and ``GNDI``. The
sizing rules and the packet sequence are those of the stimulator paper (Sections II and III), as kolpak
applies them from ``specs/stim_channel.toml``.

The channel ``stim_channel`` is four cells and the storage capacitor ``C_S``. The whole channel is laid out
(Channel layout), and sign-off judges its rows on the netlist that it extracts from the layout with resistance.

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

The sink's rows after extraction with resistance, from the ``signoff run`` inside the two-core CI run recorded
in ``doc/ci_budget.rst`` (commit 96dc538). The cell measures 5569 um2 and carries 374 fF of wiring. Its benches
drive the steering pair through ``stim_ramp`` and average the packet from 300 ns after ``PKT`` rises, past the
ramp at every corner (100.1 uA held at tt, slow and fast).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``sink_hold_error`` (%)
     - at most 0.5
     - 0.096
     - 0.192
     - 0.068
   * - ``sink_headroom_current`` (%)
     - at most 5
     - 0.030
     - 0.091
     - 0.020

With the inverter-driven steering of the previous release the hold error read 0.006 to 0.024 %. The comparison
of the hold rule with this bench is still to come.

Ramp generator
--------------

``stim_ramp`` makes the packet current's edges on the isolated rails, so that no edge of ``PKT`` reaches the
electrodes (second review S2). A PMOS from ``BIASP`` feeds ``ramp.current_ua`` (2 uA) into a ladder of two
``rppd`` resistors over a diode-connected NMOS. The middle tap is ``DUMP``, the gate of ``dump``, about 1.4 V
above ``GNDI``. The ladder's top (``VT``, ``ramp.above_v`` higher) and bottom (``VL``, ``ramp.below_v`` lower)
bias two clamps on ``STEER``: an NMOS follower from ``VT`` holds ``STEER`` 0.4 to 0.5 V below ``DUMP`` while
``PKT`` is low, and a PMOS follower from ``VL`` stops it 0.8 to 0.9 V above ``DUMP`` while ``PKT`` is high.
Between the clamps, a PMOS mirror of ``BIASP`` charges, and an NMOS mirror of the diode discharges, the ramp
capacitor ``cramp`` (an NMOS gate) with ``ramp.current_ua``. The transfer from ``dump`` to ``steer`` happens while
``STEER`` crosses about 0.33 V around ``DUMP``, so the current ramps linearly apart from the rounding of that
window. The dump branch's drain then sits at 0.49 to 0.55 V, which keeps the sink's cascode in saturation, and
the pair is a differential pair whose window does not move with the electrode voltage.

The ramp costs about 4 uA from ``C_S``: the ladder and the ramp current, which flows through a clamp when
``STEER`` rests.

``cramp`` is sized by the ramp rule ``t_R >= 40*k*R_s*C_P`` of the stimulator paper (Section III-G, review
findings R2 and S2). The probe ``templates/probes/ramp_probe.sp.j2`` runs the sink and the ramp generator with
``OUT`` held at both ends of its range (the headroom left by 1.5 V across the electrode, and ``vdd - 0.2 V``) at
every process with the supply and temperature at both ends (20 crossings), and prints the 10 to 90 % times,
the peak slope within them, the delays and the quiescent current. ``k`` is the peak slope times ``t_R`` over the
packet amplitude, with ``t_R`` the 10 to 90 % time over 0.8, so the rule holds when the peak slope is at most
``A'/(40*R_s*C_P)``. The peak slope is read between the 10 % and 90 % points, which leaves out the sub-nanosecond
feedthrough of the switches' gates at the edges of ``PKT``.

H-bridge
--------

``stim_bridge`` holds a PMOS supply-side switch for each electrode and a sink-side switch of an NMOS and a PMOS
in parallel, because the sink side must pass the current from 0.9 V up to ``VDDI - 0.2 V``. All four switches
are open while ``BRIDGE`` is low (second review S1), and ``PHASE`` selects the diagonal while it is high.

``BRIDGE`` is delayed by an ``rppd`` and ``cap_cmim`` stage (about 60 ns, ``BD``). The pre-connects (2 um
PMOS in parallel with each switch position) close on ``BRIDGE or BD`` and the main switches on ``BRIDGE and BD``,
so the pre-connects close first and open last. Each gate is driven through its own current-starved stage, so
the gates take 20 to 40 ns. Weak keepers (a minimum PMOS switch in series with a 0.3/10 um PMOS) hold both
electrodes and ``OUT`` near ``VDDI`` while neither pre-connect may be closed (third review T1). A PMOS dummy
on ``OUT``, driven in antiphase, gives back the channel charge of the sink-side PMOS. Capacitors of 1.5 pF on
``E1`` and ``E2`` and 0.5 pF on ``OUT``, each to ``VDDI``, slow the steps that the gates' charge makes on those
nodes. They also delay the current into a high-impedance electrode: with 15 kOhm the time constant is about
35 ns, which is why the packet current is averaged from 300 ns after the bridge is on.

kolpak scales the four switches together until the drop of the closed diagonal at the packet current, with
``VDDI`` at its lowest (3.0 V less the droop budget) and ``OUT`` swept from 0.9 V to ``VDDI - 0.2 V``, is within
``budget.bridge_drop_v`` over ``margin.bridge`` at every process and temperature. The drawn sizes already meet
it (62.9 mV at ss and 85 °C against 66.7 mV). The same probe (``templates/probes/bridge_probe.sp.j2``) times the
connect (``BRIDGE`` to the main gates within 10 % of their rail) and the open (``BRIDGE`` falling to the
pre-connects and main gates off) with the delay stage at res and cap ``wcs``. The slowest of each sets the
bridge-on and bridge-off intervals. The bridge's logic draws below 2 nA from ``VDDI``, and the storage bound
carries 0.1 uA for it.

Power section
-------------

``stim_power`` sits on ``VDDH`` and ``GND``. ``S_VDDH`` is one PMOS with its n-well on ``VMAX``, the higher of
``VDDH`` and ``VDDI``; ``S_GND`` and ``S_REF`` are NMOS devices with their isolated p-well on ``GMIN``, the lower
of ``GND`` and ``GNDI``. Cross-coupled pairs select ``VMAX``, ``GMIN`` and their counterparts, and the off-state
gates sit at ``VMAX`` and ``GMIN``, so that the switches stay off, channel and junctions, with the isolated
rails 0.75 V beyond the global rails either way (second review S5). A back-to-back pair for each switch would
have needed four times the gate area and twice the off capacitance for the same on-resistance. Each pick device
of a pair takes its gate from a diode one threshold below ``VMAX`` (or above ``GMIN``), biased with a few nA
through a cascode from a bias string on ``VDDH`` (0.4 to 1 uA), so the device on the higher rail conducts at any
offset and the wells never float, even when the rails are less than a threshold apart. The one on the lower rail
then carries 20 to 30 nA between the isolated and the global nets. The diode's node rides on its well through a
7 um ``cap_cmim``, because its nA bias alone lags a fast move of the well and the transient benches stalled
there. An RC one-shot
of about 20 ns drives strong pull-ups and pull-downs at each turn-off; after it, weak keepers whose gates sit
on ``GMAX`` or ``VMIN`` hold the gates, and the pull-downs that face gates above ``VDDH`` are cascoded, so no
device sees more than 3.6 V between two terminals. While isolated, ``IREF`` flows through ``sdummy`` into a
10/2 um diode-connected NMOS.

The switches are sized by the deficit rule (review findings R3 and R4). The static current of the isolated
section flows through both switches while connected, and ``IREF`` through ``S_GND`` as well, so at every
crossing ``W_sgnd = I_GND*rho_n/(s*B)`` and ``W_svddh = I_VDDH*rho_p/((1 - s)*B)``, with ``rho`` the tabulated
on-resistance times width at ``Vgs = vdd``, ``B = budget.recharge_mv/margin.recharge - power.wiring_mv``, and
``s`` the share of ``S_GND`` (``power.sgnd_share``). ``power.wiring_mv`` (3 mV) is kept for the supply wiring
between the channel's ports and the switches, which the schematic lacks: with switches sized for the whole
budget the extracted channel's static drop was 11.8 mV at tt against 5.1 mV on the schematic, and 6.7 mV of it
lay in the wiring (``op`` of the droop deck on the channel extracted from commit 543218d). The exponential
recovery is negligible, because ``(R_p + R_n)*C_S`` is about 20 ns against 0.4 us of recovery. An ``S_GND`` of
half the width spends ``(1 + s)*B + power.wiring_mv`` in all, which must exceed the row, so kolpak refuses a
specification in which it would not. The drivers and the selection pairs' ties scale with the switches from the
sizes drawn for 28 and 5.5 fingers.

Storage capacitor and C_sub
---------------------------

``C_S`` is drawn as equal square ``cap_cmim`` plates of at most 75 um (MIM.g). Its bound is the chopped bound of
the stimulator paper (Section III-E, eq. (2)) over the whole isolated window: the quiescent current of the
isolated section (the sink's dump and bias currents and the ramp generator, 127.8 uA at its worst crossing, read
by the ramp probe) plus the bridge's, times the isolated window, over ``budget.droop_v/margin.droop``, at cap
``bcs`` (third review T3).

``C_sub`` is the capacitance from every isolated net to ``VDDH`` and ``GND``. kolpak sizes the channel against
its own estimate of it:

* the bottom plates of ``C_S`` (7.782 aF/um2, the largest of the kit's Magic extraction styles, over the plate
  plus 0.65 um of metal5 each side);
* the power section off and the isolated wells, simulated by ``templates/probes/csub_probe.sp.j2`` with the
  isolated nets moved together by 1 V at 1 MHz, the wells as one ``isolbox`` of ``layout.tub_um2`` (6000 um2).

Once the channel is laid out, ``C_sub`` is read from its extraction, and the benches add only the well junction
that extraction lacks (see C_sub after extraction). ``C_P`` is the series combination of two channels'
``C_sub``.

``C_S``, ``C_sub``, ``C_P``, ``cramp`` and the ramp's tail depend on each other. kolpak measures the ramp once
with a trial ``cramp``, then iterates: ``C_P`` sets ``cramp`` by the ramp rule (the slope taken to scale with
``1/cramp``, aiming 5 % inside the rule), the tail and the delays scale with ``cramp``, the window sets ``C_S``,
and ``C_S`` sets ``C_sub``. Once it has settled, the ramp is probed again at the solved ``cramp`` at all 20
crossings; the window and ``C_S`` are taken from that probe, and the rule must hold there without a tolerance.

Channel layout
--------------

``kolpak layout`` draws the whole channel from the rendered netlists and Magic builds it in batch, the cells
first and the channel last. The writers read every device, its size and its nets from
``build/stim_channel/<cell>.spice`` through ``kolpak/layout/table.py``, the same file that LVS compares
against, and hold what they drew against it before Magic runs: a finger on a wrong net, a device drawn that the
netlist lacks, a device left out or a port label that differs from the netlist's ports stops the build with the
device or port named. The design-rule values that the writers use are in ``kolpak/layout/rules.py`` under the
names of the kit's rules. Magic's GDS output lacks EXTBlock over ``rppd`` bodies, so ``kolpak/layout/marks.py``
adds it over each body's salicide block after Magic has written the GDS.

.. list-table::
   :header-rows: 1

   * - block
     - where
     - drawn by
   * - ``stim_sink``
     - isolated
     - ``kolpak/layout/sink.py``, as the sink was drawn before, in its own tub
   * - ``stim_ramp``, ``stim_bridge``
     - isolated
     - ``kolpak/layout/block.py``: NMOS and ``rppd`` in one tub on ``GNDI`` ringed on ``VDDI``, PMOS in an
       n-well on ``VDDI``, the bridge's MIM capacitors in a band above
   * - gate part of ``C_S``
     - isolated
     - the same writer, 70 fingers 18.3 um wide in 12 rows in a tub of their own beside the plates,
       turned over so that its ports face the buses
   * - plates of ``C_S``
     - isolated
     - ``kolpak/layout/channel.py``, 28 plates of 75 um in a grid below the buses, strapped on Metal5 and
       TopMetal1
   * - ``stim_power``
     - global
     - ``kolpak/layout/block.py``, one band for each body net: the substrate on ``GND``, an n-well for each
       PMOS body, and a tub ringed on ``VDDH`` for each NMOS body other than ``GND``

The generic writer places each band's devices in rows over contacted tap strips on the band's body net. Every
device's fingers are chained so that neighbours share a diffusion, and a device's units are drawn as fingers up
to 19 um wide, as wide because each finger is one device of the extracted netlist that every bench evaluates,
and no wider, so that no P+ or N+ activ lies further than 20 um from the tie below its row (LU.a, LU.b). Every net
of a row rises to one Metal2 track above it, 2 um wide for the supplies and the electrode nets, every net of the
block has a Metal3 spine (sixteen for each of the four supplies in the power section and six for the supplies
and the electrode nets elsewhere, spread over the block for a net that taps a band and side by side over their
devices for the others), and the ports' spines run down to the block's lower edge. The kit's deck, which
signoff runs, passes any N+ activ shape that comes within 20 um of a tie anywhere, so a test in
``tests/test_channel_layout.py`` holds every part of the gate part's N+ activ to LU.b. In the power
section the bands of the widest devices, the switches, lie next to the buses. In the channel the spines
of every block meet Metal4 buses, one for each channel net, between the row of isolated blocks above and
``C_S`` below, and every spine of a port is joined to its bus, not only the labelled one. The four supplies are
10 um wide and lie next to the blocks, whose supply spines carry the static current of the isolated section
and of the power switches; the bottom and top plates of ``C_S`` reach ``GNDI`` and ``VDDI`` over the other
buses with Metal5 and TopMetal1 tabs and via arrays. The channel's ports are labelled on their buses,
``VDDH`` and ``GND`` at the power section's end.

The isolated section (sink, ramp, bridge, both parts of ``C_S`` and the buses) lies inside a closed p+ ring on
``GND``, 2 um wide and contacted all round, which meets the ``GND`` bus where the bus crosses it. Each isolated
tub has its own closed n-well ring over the edge of its nBuLay, contacted on ``VDDI``; the plan's single shared
p-well became three tubs on the same nets (sink, ramp and bridge, and the gate part of ``C_S``), because the
sink keeps its own layout. The power switches, ``S_REF`` and its dummy load lie outside the ring.

``C_S`` is 28 MIM plates (236 pF nominal) and 60 units of HV NMOS gate capacitance (117 pF at tt), because the
kit's DRC deck limits the MIM area of a chip to 174800 um2 (MIM.gR) and 39 plates had needed 217040 um2. The
channel's MIM area is now 164979 um2. The gate part's tub adds its junction to ``C_sub``, which is why the
isolation row moved further from its limit (Channel results).

The guard-ring check (``python3 -m kolpak.guard_ring``, run by ``make test``) reads the channel's GDS with
KLayout and the kit's layer table. It traces nets from the text labels through the contacts and vias, and
requires around every nBuLay whose p-well is tapped on ``GNDI`` a closed n-well ring at least 1.54 um wide
(twice NW.e1 plus a contacted tie) with contacts on ``VDDI`` on every side, and around all of them and every
n-well on ``VDDI`` a closed p+ ring at least 0.30 um wide (Cnt.a plus twice Cnt.c) with contacts on ``GND`` on
every side. It fails on a missing side, a gap, a ring one grid step too narrow, a side without contacts,
contacts on another net, and a missing or unreadable GDS.

Sizing results
--------------

From ``python3 -m kolpak size specs/stim_channel.toml`` at the commit of this document:

.. list-table::
   :header-rows: 1

   * - part
     - size
     - set by
     - worst crossing
   * - ``C_S``
     - 28 plates of 75 um and 60 gate fingers, 327.1 pF at the least corner
     - chopped bound over a window of 1161 ns at 127.8 uA, 212.6 pF of MIM at cap ``bcs`` and 114.5 pF of
       gate at its least, margin 1.1
     - fs, 3.6 V, 85 °C (longest ramp tail)
   * - ``cramp``
     - 213 um2 NMOS gate
     - ramp rule with ``C_P`` = 1.551 pF
     - sf, 3.6 V, -20 °C
   * - ``S_VDDH``
     - 50 fingers of 10 um (500 um)
     - deficit rule, 0.4 of 4.7 mV at 128 uA
     - ss, 3.0 V, 85 °C
   * - ``S_GND``
     - 10 fingers of 10 um (100 um)
     - deficit rule, 0.6 of 4.7 mV at 138 uA
     - ss, 3.0 V, 85 °C
   * - bridge switches
     - 30 um supply side, 30 um NMOS and 50 um PMOS sink side
     - 62.9 mV drop against 66.7 mV
     - ss, 85 °C
   * - bridge on, bridge off
     - 120 ns, 86 ns
     - slowest connect and open, delay stage at res and cap ``wcs``
     - ss and sf, 85 °C
   * - ramp tail, ``lead``, ``early``
     - 466 ns, 48 ns, 12 ns
     - ramp probe at the solved ``cramp``
     - every crossing

``C_sub`` comes to 3.10 pF (1.27 pF of bottom plates, 1.37 pF of the gate part's tub and 0.46 pF from the power
section and the wells, worst at slow), ``C_P`` to 1.55 pF, and the channel's predicted isolation to -34.2 dB,
which ``kolpak size`` marks as a predicted miss. It predicts 2.5 % of crosstalk for the packet ramps, half the
row as the ramp rule intends.

The fixed point lands well above the plan's indicative 150 to 175 pF. The quiescent current is 28 % above the
sink's 100 uA, and the window is about 1.16 us: the ramp's tail (466 ns
from ``PKT`` falling to 1 % of the current at the slowest crossing, most of it the fall from the upper clamp to
the transfer window), and the bridge's connect and open (120 ns and 86 ns). ``C_sub`` is 3.1 pF against the
1.0 pF budget, and kolpak predicts -34.2 dB of isolation against the -40 dB row. That miss is printed by
``kolpak size``, and the isolation bench confirms it (Channel results).

C_sub after extraction
----------------------

Once the channel is laid out, ``C_sub`` is read from its extracted netlist (``signoff extract
signoff/stim_channel.toml stim_channel``), which carries the wiring and the bottom plates of ``C_S``.
``kolpak/extracted.py`` sorts the netlist's nets into the two sections by the rendered ``stim_channel``. The
power section's instance and its inner nets are global, as are ``VDDH``, ``GND`` and the substrate. Every net
that an isolated cell or ``C_S`` touches is isolated, and so are the isolated cells' inner nets. ``C_sub`` as
extracted is the sum of the capacitors between the two sections. A net of neither section is refused, unless it
reaches no device, because such floating metal couples only in series (four pieces at the figures below, 3 fF
in series).

The kit's Magic rules give no capacitance from a well to the substrate (``ihp-sg13g2-extract.tech`` leaves the
well values to be found), so the extracted capacitance of ``VDDI`` is its wiring alone. ``kolpak/junctions.py``
takes the wells from the drawn channel instead. Every nBuLay and n-well shape is grouped into wells that overlap
or share an edge, and a well inside the guard ring's inner edge is on ``VDDI``, while one outside belongs to the
power section and is not part of ``C_sub``. The junction of each ``VDDI`` well to the substrate is computed with
the ``isolbox`` model from its area and perimeter, reverse biased by the corner's supply. The benches of two
channels and of the isolation add to each channel the sum over the wells less what extraction carries on
``VDDI``, and nothing where extraction carries more (``templates/benches/coupling.sp.j2``). The element is one
``isolbox`` over the wells' summed area and perimeter with its p-well on ``GNDI``, as the tubs are drawn, and its
``mf`` is the largest share over tt, slow and fast, so that it adds at least the missing junction at each. With
the p-well tied to the n-well instead, ngspice found no operating point for two extracted channels. Note that the
wiring of ``VDDI`` is counted against the junction, so the benches and the prediction can be short of
``C_sub`` by up to that wiring. Decks rendered this way also run on the schematic (``signoff sim ...
--schematic``), where they lack the wiring and the bottom plates.

``kolpak predict`` adds the capacitance of the power section's devices, which the extracted netlist holds in
their models rather than in its capacitors. It is taken from the sizing, as ``c_fixed_pf`` less the ``isolbox``
junction of ``layout.tub_um2`` that ``c_fixed_pf`` includes. Its isolation and crosstalk predictions use the
extracted ``C_sub``, the added junction and that part, at each corner, and report the corner with the largest
``C_sub``.

.. list-table:: ``C_sub`` of one channel at tt, pF
   :header-rows: 1

   * - part
     - kolpak's estimate
     - after extraction
   * - bottom plates of ``C_S``
     - 1.269
     - 1.422 (all of ``GNDI``)
   * - wiring of the other isolated nets
     - not estimated
     - 0.192
   * - wells as extracted
     - not estimated
     - 0.447 (all of ``VDDI``)
   * - wells by ``isolbox``
     - 1.590
     - 3.124
   * - wells added by the benches
     - none
     - 2.677
   * - power section's devices
     - 0.131
     - 0.131
   * - total
     - 2.989
     - 4.869

The estimate is that of ``python3 -m kolpak size specs/stim_channel.toml``, whose wells are an ``isolbox`` of
6000 um2 (0.252 pF at slow, the corner of its power section) and the tub of the gate part of ``C_S``, taken as
39879 um2 (1.339 pF at tt, printed by ``kolpak size``). The extracted column is from the make stage of the CI
run of commit 6f738d3 (``signoff extract signoff/stim_channel.toml stim_channel``, then ``python3 -m kolpak
predict specs/stim_channel.toml --extracted build/extracted/stim_channel.spice``), which printed a ``C_sub`` of
4.87, 4.79 and 4.63 pF at tt, slow and fast, an isolation of -30.3, -30.4 and -30.7 dB and a crosstalk of the
packet ramps of 4.0, 4.0 and 3.8 %. ``kolpak render --extracted`` set the bench element's ``mf`` to 0.861, the
share at tt.

The drawn wells carry about twice the estimate. In the layout of 02:10 UTC, before the buses were rearranged,
the sink, the ramp and the bridge with their PMOS n-wells held 28478 um2 (1.49 pF) against the 6000 um2 of
``layout.tub_um2``, and the gate part's tub 44473 um2 (1.50 pF). ``C_sub`` is thus almost five times the
1.0 pF budget. With that layout the isolation bench on the extracted netlist read -31.07 dB at tt against
-31.01 dB predicted (``tests/test_isolation.py``), and the one-packet crosstalk bench 3.167 % against
3.186 % (``tests/test_predict.py``). The isolation bench takes the sparse solver, because with the KLU solver
that sign-off sets ngspice found no operating point for it.

Channel benches
---------------

Every channel bench drives ``CONN`` from ``GND`` and the isolated inputs from ``GNDI`` with 1 ns edges, feeds
``IREF`` from a current source on ``VDDH`` with 10 pF on its output, and starts connected, enabled and sampling
from the operating point, with the first hold at 500 ns (a PMOS mirror fed ``IREF`` before, and the solver
stalled on its bias node with the extracted channel). The sink's own first settling after ``SINK_EN`` is the
``sink_packet`` bench's case. Every run uses the KLU solver, except the benches of two channels and the
isolation bench, which take the sparse one because KLU finds no operating point for them. The transient
benches run with gear and a 1 TOhm shunt on every node, because the power switches' wells float between the
selection pairs' thresholds and the trapezoidal method stopped with "Timestep too small" there. The packet
current is the current through the electrode, averaged from 300 ns after the bridge is on until 20 ns before
``PKT`` falls.

The channel benches run at ``reltol`` 1e-3 (``[spice] options``) with a largest step of 1 ns. The sink's two
benches set ``reltol`` 1e-4 again in their decks, because their figures are fractions of a percent and the sink
alone is quick to simulate. On the channel extracted from commit 543218d, a sign-off run of the spec rows at
1e-3 (largest step 5 ns, with extra points of ``CONN`` for 40 ns after each isolation) gave the figures of the
CI run at 1e-4 within 0.03 uA of packet current, 0.15 % of compliance, 1.6 mV of droop and 0.02 mV of recharge
deficit at every corner.

At 5 ns the extracted channel stopped with "Timestep too small" in some runs, always where a large step met a
fast edge: the end of the power section's 20 ns turn-off one-shot, or the bridge closing. ngspice names the
bench's ``IREF`` node, although ``IREF`` moves smoothly up to the stop. In the run tried, the sparse solver
stopped at the same moment as KLU, and neither ``itl4`` at 100, ``pivrel`` at 0.1, 1 pF instead of 10 pF on
``IREF``, ``IREF`` decoupled through 1 kOhm nor extra points of ``CONN`` after each isolation removed the stops:
each moved them. Of 20 mismatch runs of the train at 1e-3, 5 stopped at 5 ns and none at 1 or 2 ns. Magic's
resistance extraction of the same layout differs from run to run (10779 and 10809 lines of netlist in two CI
runs of the same commit), and with the second of those the packet, compliance and train benches at fast all
stopped at 2 ns, 57 ns after the bridge began to close. At 1 ns, and at 2 ns with ``reltol`` 1e-4, all three
ran through (runs outside signoff). The benches of two channels stepped at most 2 ns until two clean CI runs
stopped the crosstalk bench at that step while the bridge opened, with ngspice naming the well-junction
diode of channel A (``xwells_a``): at tt at 1.635 us in the run of commit db6a9bb, and at fast at 1.622 us in
the run of commit ee81bb8. Each deck on its run's extraction ran through at 1 ns, giving
3.40 % and 3.29 % (runs outside signoff; the second stopped again at 2 ns, at the same time), and the benches
of two channels have stepped at most 1 ns since.

.. list-table::
   :header-rows: 1

   * - run (extracted channel, outside signoff, one core each, 8 runs at once)
     - 5 ns
     - 2 ns
     - 1 ns
   * - train, seeds 1 to 20 at tt, reltol 1e-3: runs stopped
     - 5
     - 0
     - 0
   * - the same: median CPU time of a finished run
     - 40 s
     - 81 s
     - 95 s

No run of the sign-off run behind the Channel results stopped.

The stops were studied again on the extraction that ``signoff sim signoff/stim_channel.toml train --corner tt
--samples 40`` made on commit 157e952 (10811 lines; at 1 ns none of its 41 runs stopped, 2.2 minutes of one
core a run). The train's mismatch decks of that run were rerun outside signoff with a largest step of 50 ns,
which makes the stops frequent. Samples 6 and 8 of the first eight stopped, both at 87 to 91 ns after an
isolation, where the bridge's delayed copy of ``BRIDGE`` is about to switch the main switches on. The last
accepted step was 12.7 ns long, and ngspice named ``IREF`` again. Each of the following ran both of those
through: the trapezoidal method, ``maxord`` 1, ``trtol`` 1, ``chgtol`` 1e-16 and no shunt. ``itl4`` at 100,
``vntol`` 1e-4, ``xmu`` 0.4 and plain resistors for the four ``rppd`` still stopped one or both, and
``abstol`` 1e-9, which ran both through, stopped 6 of the next 16 samples. None of these was taken, because
each only moves the stops. A largest step of 5 ns took 59 s of one core a run and 50 ns about 40 s, against
125 s at 1 ns.

Every operating point of the extracted channel took ngspice's dynamic gmin stepping from the zero start (41 of
41 runs of that ``signoff sim``), and in the CI run of commit 157e952 sample 26 of the train found none: gmin
stepping, source stepping and the transient fallback all failed. The one-channel benches therefore start from
nodesets: ``kolpak render`` runs the schematic's operating point at tt in the benches' starting state
(``kolpak/start.py``) and writes it as a ``.nodeset`` of each bench net and each net of the channel and its
cells, under the name that the extracted net's own piece bears. From those, direct iteration found the
operating point of every extracted run tried (samples 1, 6, 8 and 26 at tt, and slow and fast), in about 2 s
instead of 5 to 7 s, and moved no node of the channel's nets by more than 0.7 mV. The values are numbers at
3.3 V rather than shares of the corner's supply, because ngspice stops on an expression for a node that the
netlist lacks, and takes a number as a warning only.

The benches of two channels take the same kind of nodeset from the schematic's operating point of two
channels (234 nodes). With it, the sparse solver found the operating point of two extracted channels at tt by
direct iteration in 7 s, against 74 s of gmin stepping from the zero start, and one packet of the crosstalk
bench at tt read 3.398 % (runs outside signoff on the extraction of ``make``). KLU found that operating point
as well, but its transient stopped 0.2 ns in with "Timestep too small" on a piece of channel b's ``GND``, so
these benches keep the sparse solver.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - figures
   * - ``packet``
     - one isolated packet into the electrode model (2 kOhm and 47 nF), then the same packet with ``CONN`` and
       ``SAMPLE`` held high so that the bias tracks ``IREF``
     - ``i_packet_ua``, ``i_tracking_ua``, ``hold_error_pct``
   * - ``compliance``
     - one isolated packet for each load voltage of 0.1, 0.8 and 1.5 V, a resistor of that voltage over 100 uA
       in series with 47 nF, in one deck
     - ``i_low_ua``, ``i_dev_pct``
   * - ``droop``
     - four packets at the shortest period into the electrode model
     - ``droop_v`` (largest fall of ``VDDI - GNDI`` over an isolated window), ``recharge_deficit_mv`` (``VDDH``
       less the storage rail as the fourth window opens)
   * - ``switch_leak``
     - switches off, the isolated rails held ``vdd`` apart and swept together from 0.75 V inside to 0.75 V
       beyond the global rails (DC, 0.05 V steps)
     - ``switch_leak_ua``, the largest current between the isolated and the global nets

   * - ``train``
     - a cathodic phase of ``pulse.train_packets`` packets, one empty period, and an anodic phase of as many,
       with ``SINK_EN`` high throughout and ``PHASE`` changed in the gap while the channel is connected
     - ``q_cathodic_nc`` and ``q_anodic_nc`` (charge through the electrode from the first isolation of a phase
       to the end of its last reconnect, each in its own phase's direction), ``charge_mismatch_pct``
   * - ``crosstalk``
     - channels A (cathodic) and B (anodic) on one ``VDDH``, ``GND`` and ``CONN``, one packet together from an
       uncharged ``C_dl``, each with its own ``IREF`` source, electrode model and well junction, and a
       tissue path of 2 kOhm and 47 nF from A's ``E1`` to B's ``E1``
     - peaks of the tissue current as a share of A's packet current: ``crosstalk_ramp_pct`` (bridge on to the
       end of the ramp-down), ``crosstalk_bridge_pct`` (isolation to bridge on, and ramp end to reconnect),
       ``crosstalk_reconnect_pct`` (reconnect to the next isolation), ``crosstalk_pct``
   * - ``excursion``
     - the crosstalk bench with 15 kOhm in A's electrode
     - ``rail_excursion_v`` (isolated rails beyond the global rails), ``switch_leak_ua`` (largest current out
       of either channel's isolated side, other than the tissue path, over the settled packets),
       ``crosstalk_15k_pct``, ``device_v_max`` (largest voltage between two terminals of any device of either
       channel, the device named in the log)
   * - ``isolation``
     - switches off and the sink off, 1 V at 1 MHz on ``VDDH`` and then on ``GND``, each isolated rail
       terminated by the electrode model, biased through 100 H to ``VDDH`` and ``GND``, the substrate coupling
       added
     - ``isolation_db`` (the larger isolated rail in the worse case), ``rail_op_v``

The crosstalk and excursion benches run their two channels in step, which the channel does not require of its
users.

``switch_leak`` and ``switch_leak_excursion`` are rows of the project's own configuration, at most 1 uA at every
corner. The excursion bench measures the leak on the isolated side, because ngspice joins every net named
``GND`` to node 0, so a source in series with a cell's ``GND`` port reads nothing. Each channel's rails reach
its substrate coupling through 0 V sources, and its control sources return to its ``GNDI`` port, so the two rail
sources and the tissue path carry every current that leaves the isolated side. ``device_v_max`` takes every pair
of terminals of every device in both channels, read by kolpak from the netlists it renders (an unknown device
or cell stops the render), and ``device_voltage`` is the project's row, at most 3.6 V, the top of the supply
range (second review S5).

The benches of two channels stopped the same way at 5 ns, about 19 ns after an isolation, where both channels'
turn-off kicks end. The isolation bench fails its measure when the operating-point rail is more than 10 mV from ``vdd``. The sign-off train is one packet a
phase: 40 mismatch samples of an 8-packet train would take about 53 minutes on 2 cores. Longer trains are run
outside CI (below).

Channel results
---------------

After extraction with resistance, from ``signoff run signoff/stim_channel.toml`` of the commit that brought
this table, on the project's 8-core machine with pytest running beside it (``doc/ci_budget.rst`` has the CI
runs of that commit). The spec stage ended open on the rows of ``signoff/pending``. "no figure" marks a run that
gave no value (the reason is under the table). No run stopped with "Timestep too small".

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``packet_current`` (uA)
     - 95 to 105
     - 99.54
     - 98.95
     - 99.56
   * - ``compliance`` (%)
     - at most 2
     - 5.29
     - 7.37
     - 2.71
   * - ``droop`` (V)
     - at most 0.5
     - 0.442
     - 0.460
     - 0.485
   * - ``recharge`` (mV)
     - at most 10
     - 7.09
     - 8.35
     - 6.32
   * - ``switch_leak`` (uA)
     - at most 1
     - 0.054
     - 0.039
     - 0.060
   * - ``charge_mismatch`` (%)
     - at most 1
     - 0.0058
     - 0.0534
     - 0.1030
   * - ``crosstalk`` (%)
     - at most 5
     - 3.40
     - 2.98
     - 3.65
   * - ``isolation`` (dB)
     - at most -40
     - -30.29
     - -30.41
     - no figure
   * - ``switch_leak_excursion`` (uA)
     - at most 1
     - 11.87
     - 14.39
     - 11.44
   * - ``device_voltage`` (V)
     - at most 3.6
     - 3.91
     - 3.54
     - 4.21
   * - ``sink_hold_error`` (%)
     - at most 0.5
     - 0.044
     - 0.133
     - 0.015
   * - ``sink_headroom_current`` (%)
     - at most 5
     - 0.030
     - 0.091
     - 0.020
   * - ``charge_mismatch_mc`` (%), worst of 40 samples at tt
     - at most 1
     - 0.1076
     -
     -

The crosstalk bench's three peaks are 3.40, 1.39 and 1.90 % at tt (ramp, bridge, reconnect), 2.98, 1.21 and
2.38 % at slow, and 3.65, 1.73 and 0.96 % at fast. The reconnect peaks were 0.59, 1.10 and 0.59 % with the
switches of the previous release. In the excursion case the isolated rails move 0.61, 0.62 and 0.59 V beyond
the global rails at tt, slow and fast. The 40 mismatch samples of the one-packet train lie between 0.0032 and
0.1076 %, against 0.0006 to 0.0289 % at reltol 1e-4 with the previous switches. At fast the isolation bench's
operating point through its 100 H bias settles with the rail at 0.7 mV, and the bench refuses it.

Met after extraction: the packet current, the droop, the recharge deficit, the static switch leakage, the
charge balance with its 40 samples, the crosstalk with both channels on one ``CONN``, isolating and pulsing
together from an uncharged ``C_dl`` (one packet of two extracted channels, the packet ramps setting the figure
at every corner), and the sink's own rows.

Missed after extraction:

* ``compliance``. With 1.5 V across the electrode at slow the sink's output sits 1.23 V above ``GNDI`` in the
  middle of the packet. The steering device, driven from ``STEER`` as a follower, drops 0.38 V, so the cascode
  is left 0.39 V and the current falls (95.3 uA at 15 kOhm in an eight-load run of an earlier layout). The
  schematic gave 2.25 % at slow (compliance deck with three loads, run outside signoff) with the switches of
  the previous release, because the gate part of ``C_S`` added its tub to ``C_P``, which slowed the ramp and
  lengthened the isolated window, so the rail is lower in the middle of the packet. Extraction adds wiring in
  the packet's path. With the switches of the previous release and the same solver settings the extracted
  channel read 4.26 and 6.06 % at tt and slow, and the larger switches raised that by about 1 %, which was not
  traced.
* ``isolation``: ``C_sub`` after extraction is 5.5 pF at tt, 1.6 times kolpak's estimate (C_sub after
  extraction).
* ``switch_leak_excursion``: 11.4 to 14.4 uA from the isolated rails into the global rails during the
  excursion case, against 5.0 to 7.7 uA with the smaller switches of the previous release and 0.24 to 0.31 uA
  on the schematic. The extracted devices carry the areas of their drains and sources, whose junctions the
  schematic's devices lack, so a junction of a switch conducts at 0.6 V of excursion, and the larger switches
  carry more of it. Which junction has not been traced.
* ``device_voltage``: 3.91 V at tt, between source and body of the bridge's slew-limiting device ``xsnasp`` of
  channel B, 4.21 V at fast between gate and source of ``xsgasp``, and 3.54 V at slow (met there), about 25 to
  100 ns after an isolation edge.
* ``crosstalk`` with a neighbour that is idle and connected, or that pulses out of step. The row fails at each
  reconnect of the pulsing channel. Its power switches pull its section back onto the supply at once, and the
  bridge's node capacitors carry its open electrodes with its ``VDDI``, so the droop of the packet steps across
  the tissue path into a neighbour whose rails do not move with it (``kolpak:power:soft_reconnect``).

Predictions
-----------

``kolpak predict`` writes ``build/stim_channel/predictions.json``. Each prediction is held against a separate
ngspice run in ``tests/test_predict.py``.

.. list-table::
   :header-rows: 1

   * - figure
     - prediction
     - held against
     - tolerance
   * - storage capacitance
     - plates times 1.5 fF/um2 at the corner's cap scale, plus the gate part at its least per-area value
     - ``.ac`` of both parts at 1 MHz, at tt and slow
     - 5 %
   * - droop
     - quiescent current times the isolated window over ``C_S`` at the corner's cap end
     - droop bench, standalone, at fast and slow
     - 20 %
   * - recharge deficit
     - static drop with tabulated on-resistance, plus the droop left after ``(R_p + R_n)*C_S``
     - the same droop runs
     - factor 1.5
   * - crosstalk of the packet ramps
     - eq. (3) of the stimulator paper (Section III-G) applied to the bench's own packet current of A, with
       ``C_P`` the series combination of two channels' ``C_sub`` and the tissue path as one ``R_s``, its peak
       over the ramp windows
     - ``crosstalk_ramp_pct`` of a one-packet crosstalk bench of two extracted channels at tt
     - 30 %
   * - isolation
     - divider of ``C_sub`` against each isolated rail's electrode termination, worse of ``VDDH`` and ``GND``
     - isolation bench on the extracted channel at tt
     - 3 dB

``C_S`` is now the plates at the corner's cap scale plus the gate part at the least per-area value of the
sizing, 236.3 pF and 111.3 pF, 347.5 pF in all; ``.ac`` of both parts gave 353.5 pF at tt and 325.0 pF at
slow against 347.5 pF and 323.9 pF predicted. With the schematic cells the droop bench gave 0.4541 V at slow and
0.4738 V at fast against 0.4545 V predicted at both, and recharge deficits of 7.29 and 3.82 mV against 7.40
and 3.83 mV (pytest run of the ngspice tests on this machine at about 03:17 UTC, layout of 02:10).

The crosstalk and isolation predictions now take ``C_sub`` from the extracted channel plus the well junction
that extraction lacks, and the tests run their benches on the extracted channel. The crosstalk prediction read
3.186 % against 3.167 % of the one-packet bench at tt, and the isolation prediction -31.01 dB against
-31.07 dB of the bench at tt, in the same pytest run; ``kolpak predict`` printed -30.7 dB and 3.83 %
from its quasi-static estimate. These runs took the layout of 02:10; the buses were rearranged afterwards, and
the predictions were not held against the benches again on the final layout except in CI's pytest run.
With the larger switches of this release all the prediction tests passed in a pytest run of the working tree
(09:10 UTC, reltol 1e-3 in the standalone decks), which did not print their figures.

The power switches are also held against the deficit rule by simulation: ``tests/test_power.py`` runs the
rendered ``stim_power`` at the crossing that set ``S_GND``, with the isolated section's static current through
both switches, and requires the drop within ``budget.recharge_mv/margin.recharge - power.wiring_mv``, the
switches' part of the budget (review finding R4).

Runs outside CI
---------------

``studies/channel_crossings.py`` runs the droop bench at ss, 3.0 V, 85 °C with cap ``wcs`` (the worst end of
the recharge deficit) and the compliance bench at ss, 3.0 V, -20 °C (the sink's headroom is worst cold).

Run once for this document (``python3 studies/channel_crossings.py``, 4.3 minutes on the 8-core machine): the
droop bench at ss, 3.0 V, 85 °C, cap ``wcs`` gave a droop of 0.376 V and a recharge deficit of 7.28 mV (row
10 mV), and the compliance bench at ss, 3.0 V, -20 °C gave 0.38 % (row 2 %) with 100.3 uA at 0.1 V.

``studies/channel_trains.py`` (run as ``python3 -m studies.channel_trains FOLDER`` from the project's root)
runs the long trains, the two-channel train of the second review's S1 and the ``C_dl`` offset sweep of the
third review's T1, all at tt on the schematic. The figures below are from its run at commit 4f20e69, 11 of 12
runs, about 40 minutes with two runs at a time.

.. list-table:: One channel, train bench
   :header-rows: 1

   * - packets a phase
     - largest step
     - ``q_cathodic_nc``
     - ``q_anodic_nc``
     - ``charge_mismatch_pct``
   * - 8
     - 5 ns
     - 0.44696
     - 0.44721
     - 0.0574
   * - 8
     - 2 ns
     - 0.44705
     - 0.44730
     - 0.0565
   * - 20
     - 5 ns
     - stopped with "Timestep too small" 1 ns after ``BRIDGE`` fell on the 13th anodic packet
     -
     -
   * - 20
     - 2 ns
     - 1.1173
     - 1.1189
     - 0.147

The 8-packet train, run on the schematic with ``signoff sim`` while the bench was written, gave 0.0574, 0.0503
and 0.0652 % at tt, slow and fast, and 0.0534 and 0.0582 % in two mismatch samples at tt. The mismatch grows
with the count (0.0057 % for one packet a phase). Each packet carries 55.8 pC against 50 pC for 100 uA over
500 ns. The cause was not run down; ``lead`` aligns only the half-height points, so the ramp's slow tail is the
likely part.

Two channels running 20 cathodic packets, a gap and 20 anodic packets in opposite phases left 2.886 pC on A's
electrode (0.26 % of a phase), -2.687 pC on B's, and -2.150 pC through the tissue path, against about 5 % that
S1 found with one diagonal left on. Half of A's net charge is the channel's own phase mismatch (1.6 pC in the
20-packet train alone).

The same run shows the reconnect peak growing with the charge on ``C_dl``: 0.68, 2.49, 4.98, 7.49 and 10.01 uA
at packets 1, 5, 10, 15 and 20, and back to 1.07 uA at packet 40, while the ramp peak stays at 2.2 uA and the
bridge peaks below 1.5 uA. Before each reconnect the two floating sections sit apart by the voltage on A's
``C_dl`` (1.35, 12.03 and 23.86 mV at packets 1, 10 and 20, against 1.19, 11.89 and 23.76 mV on ``C_dl``), the
tissue path holding A's ``E1`` and B's ``E1`` together. The power switches pull both sections onto the supply
within about 1 ns, and the peak follows 1.0 to 1.3 ns after ``CONN`` rises at 0.415 uA per mV of offset. The
inference is that each electrode follows its own ``VDDI`` through the bridge's node capacitors, so the offset
appears across the tissue resistance; no run with a slower reconnect was made. At the 20th packet the peak is
10.0 % of the packet, twice the crosstalk row, which the 4-packet sign-off bench does not reach.

.. list-table:: Crosstalk bench (4 packets) with an offset on A's ``C_dl``
   :header-rows: 1

   * - offset
     - corner
     - ramp (%)
     - bridge (%)
     - reconnect (%)
   * - 0
     - tt
     - 2.196
     - 0.976
     - 1.993
   * - 0.3 V
     - tt
     - 2.247
     - 13.73
     - 129.0
   * - 0.65 V
     - tt
     - 2.253
     - 28.55
     - 280.3
   * - 1.0 V
     - tt
     - 2.261
     - 43.96
     - 432.8
   * - 1.3 V
     - tt
     - 2.262
     - 57.65
     - 564.3
   * - 1.3 V
     - slow
     - 2.025
     - 44.36
     - 539.4
   * - 1.3 V
     - fast
     - 2.465
     - 74.62
     - 564.4

The offset is a bench source in series with A's ``C_dl``, rising from 0.2 to 1.2 us while the channel is still
connected, with ``E2`` above the plate as a cathodic phase leaves it. It is outside the electrode model and no
row judges it. The reconnect peak follows the same 0.42 uA per mV, and the bridge peak grows because the keepers
park the electrodes half the offset either side of ``VDDI``.

Open items of the channel
-------------------------

* Compliance, isolation, the switch leakage of the excursion case, the device voltage and the crosstalk with a
  neighbour that is idle or out of step are missed after extraction (Channel results), each a row of
  ``signoff/pending``.
* The isolation row is missed by about 9 dB after extraction. ``C_sub`` is 4.9 pF against the 1.6 pF that
  -40 dB allows with two 2 kOhm terminations. The wells inside the guard ring take 3.0 pF of it, 1.5 pF of that
  the tub of the gate part of ``C_S``, which the kit's limit on MIM area forced (Channel layout). The ramp's
  tub spans the 317 um of its resistors. Smaller wells (the ramp's resistors on a narrower tub, the gate part of
  ``C_S`` as PMOS in a well that the other PMOS share) and the cuts named before (the sink's bias branches from
  20 uA to a few uA, a shorter ramp tail, faster bridge times) were not tried.
* Extraction of the two-channel benches is slow: one packet of two extracted channels takes about 5 minutes
  of one core at reltol 1e-4 with the sparse solver, because the KLU solver finds no operating point for them
  (a singular matrix at inner nodes of the HV PMOS model). The sign-off crosstalk and excursion benches are one
  packet each for that reason.
* The extracted channel stops ngspice with "Timestep too small" where a large step meets the end of the
  power section's turn-off one-shot, the bridge closing, or the bridge's main switches closing 87 to 91 ns
  after an isolation (Channel benches). Every channel bench steps at most 1 ns, because at 2 ns three
  one-channel runs at fast of one extraction still stopped, and the crosstalk bench on two others. Whether 1 ns
  holds for every extraction is not shown, and the cause was not found. The same run stops at the same moment
  with either solver, so it lies outside the linear solver, in the models or the step control. The step of
  1 ns makes the 40 mismatch samples of the train cost about 90 minutes of one core, which keeps CI on two
  cores beyond 60 minutes (``doc/ci_budget.rst``).
* A packet in the slot right after another carries more charge than the first. With the anodic phase in the slot
  right after the cathodic one (314 ns between the last cathodic sample and the first anodic hold) the one-packet
  train on the extracted channel read 3.57, 2.92 and 3.30 % at tt, slow and fast, against 0.049, 0.014 and 0.010 %
  with one empty period between the phases as the bench runs (``python3 -m studies.channel_trains
  build/studies/gap gap`` on the extraction that ``make`` built of commit 157e952; 2.35 to 5.05 % over 40 samples
  in an earlier trial rendering). In a copy of the tt deck with ``PHASE`` held low, run with ngspice outside the
  study, the second packet carried 54.09 pC against 52.24 pC for the first, so the excess belongs to the second
  packet at the shortest period and not to the anodic phase. The first packet follows the operating point and 500
  ns of sampling, the second only the 314 ns between packets, so a train at the shortest period runs its packets
  about 3.5 % above the first one. With 1 pF instead of the bench's 10 pF on ``IREF`` the second packet carried
  1.95 % more than the first, and with 0.1 pF 0.41 % (the same copy, run the same way). That points at the
  settling of ``IREF`` after the reconnect, with the time constant of its capacitance against the reference branch
  (about 100 ns for 10 pF at a transconductance near 0.1 mS), within the 314 ns in which the bias is sampled
  again. While the channel is isolated, ``IREF_I`` of the sink's reference branch falls from 0.80 V to about 0.57
  V. The mechanism was not traced further. How much capacitance the reference source of an implant puts on
  ``IREF`` is not specified, and no sign-off row reads a later packet's current.
* The power switches reconnect in about 1 ns, so any offset that ``C_dl`` leaves between two channels crosses
  the tissue path at 0.42 uA per mV (``kolpak:crosstalk:long_train``). A reconnect whose speed is limited, as
  the bridge's connect is, would be needed.
* With 1.3 V on ``C_dl`` the bridge peak is 58 % and the reconnect peak 564 % of the packet at tt, because the
  keepers park the electrodes at ``VDDI`` plus or minus half that voltage.
* The transient benches stall at larger steps and with the trapezoidal method at some corners, so
  their run time is bound to the step.
* The excursion case moves the rails 0.64 V, not 0.75 V, so the switches are judged at that excursion.
* Devices of the power section's gate drive and the bridge's pre-connect and slew-limiting gates exceed 3.6 V
  in the excursion case (``stim_channel:spec:device_voltage``). The drivers whose output swings beyond the
  supply are not yet stacked.
* The keepers' current made an error of about 0.085 % of a 20-packet phase, and about 0.2 % of the net charge
  of a biphasic pair of 20-packet phases, from single-packet runs of the bridge alone.
* The two figures above were run on the bridge alone with 3 pF on each electrode and 1 pF on ``OUT``. Those
  capacitors were halved afterwards, because with them a 15 kOhm electrode had not settled within the packet
  (8 % on the compliance row), and the bridge-alone runs were not repeated.
* The droop at fast leaves about 1 % of its row after extraction.
* With ``S_VDDH`` drawn at 310 um, its drain current fell below 1 % of its on value 21 to 28 ns after ``CONN``
  falls (the turn-off pulse, then the well refilling), against the 25 ns isolate interval, in a run of the power
  section alone. That run was not repeated at 500 um.
* The ramp probe runs the supply and temperature at their ends only (20 crossings), not at 3.3 V and 27 °C; the
  slopes measured over the 45 crossings of an earlier probe were largest at the ends.
* ``sink_packet`` starts with ``SAMPLE`` low, so its operating point holds a floating gate, and signoff notes
  that the point converged only by ngspice's transient fallback.
