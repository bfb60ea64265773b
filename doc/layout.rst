Layout
======

The generator (aalvane/layout/) draws every cell of a variant from its device list, with the
kit's SG13_dev PCells for the devices and its own shapes for the wiring. It runs as
``klayout -zz -r aalvane/layout/generate.py`` under make. The integrator is drawn flat, so the
OTA and the three T-switches appear in it with their nested names (Xota_MP1 is MP1 of the
instance ota).

.. figure:: integrator_beam_loss.png

   The beam-loss integrator, drawn by ``make picture`` from build/beam_loss/gds/integrator.gds.

.. figure:: integrator_area_monitor.png

   The area monitor's integrator, drawn the same way.

Floorplan
---------

Transistors stand in rows, two rows to a band, with a routing channel between the rows of a band.
The lower row is drawn upright and the upper one mirrored, so both rows face the channel with
their drain bars, and each device terminal leaves its row on a Metal2 strap at a strap column
(0.46 µm pitch, even columns for the lower row and odd ones for the upper). The router then
joins the straps (see Router below). The bands are stacked from the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Lower row
     - Upper row
   * - 1
     - NMOS drawn whole: the bias diodes and mirrors, the T-switches' outer devices, ties and
       drivers, and the injector
     - PMOS drawn whole: the tail, the bias devices and the drivers
   * - 2
     - PMOS load mirror and cascodes (Xota_load_mirror, Xota_cascode_p), ABBA
     - the same groups, BAAB
   * - 3
     - PMOS input pair (Xota_input_pair), ABBA
     - the same group, BAAB
   * - 4
     - NMOS sinks and cascodes (Xota_sink, Xota_cascode_n), ABBA, then Xreset_MSB
     - the same groups, BAAB, then Xdump_MSB

The devices on the summing node IN are the input pair and the inner series devices of the reset
and dump switches (MSB, whose source is IN). They take the two top bands, the switches at the
right end of their rows, and the guard ring closes around these two bands. The Cf array stands
to the right, level with the top of the block. The placement rule (aalvane/layout/placement.py)
puts a band with a summing-node group or device above the others, so this floorplan follows
from the device list. The cal switch's MSB drives CAL_OUT and stays in band 1.

Common centroid
---------------

A matched group is two devices that the sizing names in the cell's ``matched`` list. The placer
draws each of their fingers as a one-finger PCell and lays the units out in two rows, ABBA over
BAAB, with a dummy finger at each row end. Every row holds half of each member's fingers, and
the upper row is the lower one with A and B swapped, so the two members' centroids coincide
whatever the unit pitch. The upper row sits one strap column (0.46 µm) right of the lower one,
which moves both centroids alike. The unit pitch is a whole number of strap column pairs
(0.92 µm), so it is the same in both rows.

The placer refuses a group whose members can't share a centroid and names the group: a group of
other than two devices, members of different kinds, widths, lengths or finger counts, an odd
finger count, or a dummy device other than the one the rule asks for. The sizing rounds the
finger count of every matched device up to an even number for that reason, at the same total
width, which gave the NMOS cascodes 4 fingers (3 before, 24.80 µm for 24.78 µm) and the PMOS
cascodes 6 (5 before, 40.38 µm for 40.35 µm).

The ratioed bias mirrors (MNB1 to MN1 and MN2 at 1:4, MPB1 to MP0 at 1:4, MNB2, MNB3, MPB2) are
not matched groups yet, because the placer matches pairs of equal finger counts only. They are
drawn whole in band 1, about 100 µm from the sinks. Their ratio errors move the branch currents,
and with them gm, the cascode headroom and the slew current that sets the dump step, but not the
offset, which the matched pairs set. A 1 % error in each of the sink and tail ratios moves the
20 µA folded branch by 3 %. aalvane:miss:bias_mirror_centroid stands in signoff/pending for them, with a test that fails (xfail) until they are matched.

.. list-table:: Matched groups of the OTA, the same in both variants
   :header-rows: 1

   * - Group
     - Members
     - Units per row
     - Unit pitch
     - Centroid offset x, y
   * - sink
     - MN1, MN2 (8 fingers of 6.08/4 µm)
     - 8 and 2 dummies
     - 6.44 µm
     - 0.000, 0.000 µm
   * - cascode_n
     - MN3, MN4 (4 fingers of 6.20/1.2 µm)
     - 4 and 2 dummies
     - 3.68 µm
     - 0.000, 0.000 µm
   * - load_mirror
     - MP3, MP4 (4 fingers of 8.09/1.5 µm)
     - 4 and 2 dummies
     - 4.60 µm
     - 0.000, 0.000 µm
   * - cascode_p
     - MP5, MP6 (6 fingers of 6.73/1 µm)
     - 6 and 2 dummies
     - 3.68 µm
     - 0.000, 0.000 µm
   * - input_pair
     - MP1, MP2 (14 fingers of 9.35/1 µm)
     - 14 and 2 dummies
     - 3.68 µm
     - 0.000, 0.000 µm

The offsets are the centroid check's (aalvane/checks/centroid.py) on the GDS that ``make all``
builds for both variants, and the same groups read the same in the ota cell and, with the Xota\_
prefix, in the integrator. The limit is a tenth of the unit pitch.

Capacitor array
---------------

Cf and Cref are one array of 8.11 µm square cmim units at a pitch of 10.01 µm. Cref's units form a
block at the centre, and Cf's units stand in pairs about the centre around it, nearest first.
Both members are point-symmetric about the centre, so their centroids coincide exactly. The
sizing rounds Cf up to an even unit count for that (42 units, 41 before). Slots of the array that
neither member takes become dummies, and a ring of dummy units surrounds the whole.

.. list-table::
   :header-rows: 1

   * - Variant
     - Cref
     - Cf
     - Array inside the ring
     - Dummy units
     - Centroid offset
   * - beam-loss
     - 10 units, 2 by 5
     - 42 units
     - 8 by 7
     - 38 (4 corners and the ring of 34)
     - 0.000, 0.000 µm
   * - area monitor
     - 2 units, 1 by 2
     - 42 units
     - 7 by 8
     - 46 (12 slots near the corners and the ring of 34)
     - 0.000, 0.000 µm

The gap between units is 1.9 µm, against 1.2 µm between units of one device elsewhere. Each
unit's Metal5 plate reaches 0.6 µm past its MIM (MIM.c), and the plates of two different nets
must keep 0.6 µm apart where they run wide and long (M5.f). Neighbours on one net are joined on
Metal5 and on TopMetal1. Cref's plates and Cf's plates leave through a gap between two of their
own units, Cref's in its lowest row and Cf's in the row above Cref's block: the top plate goes up
through TopVia2 and over the array on TopMetal2, the bottom plate goes down through a Via4 in the
middle of the gap (0.855 µm from either MIM) and under the array on Metal4, each to a pad left
of the dummy ring. The dummy ring itself is joined to VSS at its left column, in the row below
Cref's block.

IN is Cf's top plate, so only TopMetal1 and the shapes above it face IN in the array. Cref's
TOP crosses about 45 µm of Cf's top plates on its TopMetal2 link, which adds about 2 fF from TOP
to IN. BOTTOM runs under Cf on Metal4, where it faces Cf's bottom plate OUT, not IN.

Dummies
-------

Every dummy is a device of the sized device list, written by the sizing from the placement rule,
so the netlist and the layout hold the same dummies and LVS compares them.

.. list-table::
   :header-rows: 1

   * - Dummy
     - Of group
     - Count
     - Terminals
   * - MD_sink, MD_cascode_n
     - sink, cascode_n
     - 4 fingers each
     - d, g, s and b on VSS
   * - MD_load_mirror, MD_cascode_p, MD_input_pair
     - load_mirror, cascode_p, input_pair
     - 4 fingers each
     - d, g, s and b on VDD
   * - CD_capacitors
     - capacitors
     - 38 (beam-loss), 46 (area monitor)
     - both plates on VSS

The kit's flow takes the dummies as drawn. signoff's LVS matches ota and integrator with the
dummies in both views, and Magic extracts the area monitor's 46 dummy units as cap_cmim devices
with both plates on the VSS net (build/signoff/frontend-area_monitor/cells/integrator/flat.spice).
No dummy had to be tied another way.

Guard ring
----------

A closed ring of the kit's ptap1, tied to VSS, surrounds the two bands that hold a device on IN
(aalvane/layout/guard.py). It collects the carriers that the other devices inject into the
substrate before they reach the input pair's well or the switches' junctions. Each side is a
ptap1 strip 1 µm wide, as the body ties are, and stands 1.2 µm from every row, its n-well and
thick oxide included, which keeps NW.f1 (0.62 µm from an n-well to a tie in thick oxide) and
TGO.c (0.34 µm). The four corner squares are drawn as Activ and pSD without contacts, because
the contacts of two strips meeting there would stand closer than Cnt.b allows, and one Metal1
loop over the middle of the strips joins them. A Via1 placed by the router ties the loop to
VSS on its upper or lower side. Bands that enter or leave the ring stand at least 4.6 µm apart
instead of 3 µm, to make room for a side of the ring centred on a track row.

IN's wiring on Metal1 to Metal3 stays inside the ring. IN leaves it on Metal4 or above, over
the ring: up to its pin on Metal4 at the top edge of the block, 1.8 µm above the ring's upper
side, and from a Metal4 terminal just inside the ring's right side on TopMetal1 to Cf's
top-plate pad. Cf's port in the array is the gap between two of its units in the row above
Cref's block, so its link lies within the ring's height. Every other net may cross the ring
on Metal2 to Metal4, never on Metal1, which the ring itself takes.

Router
------

The router (aalvane/layout/router.py) is a grid router on Metal1 to Metal4. Its nodes lie on
the strap columns (0.46 µm) and on track rows 0.6 µm apart, each layer runs one way, and every
node belongs to at most one net:

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Wire width
     - Reach past the last node
   * - Metal1
     - along x
     - 0.29 µm
     - 0.105 µm
   * - Metal2
     - along y
     - 0.20 µm
     - 0.145 µm
   * - Metal3
     - along x
     - 0.30 µm
     - 0.105 µm
   * - Metal4
     - along y
     - 0.20 µm
     - 0.145 µm

With these widths a via keeps the 0.05 µm of V1.c1 and Vn.c1 on two opposite sides, across the
wire on Metal1 and Metal3 and along it on Metal2 and Metal4, and wires of two nets on
neighbouring nodes keep M1.b and Mn.b whichever way they end. Vias never stack: a path that
visits a layer carries at least one pitch of wire on it, which keeps every piece above the
kit's least metal area (Mn.d, 0.144 µm²). Where the cheapest path would change layer twice at
one node it steps out and back on the middle layer, and the wire covers that step.

The rows block Metal1 and Metal2, the ring blocks Metal1, and Metal3 and Metal4 may run over the
rows. The pins are the ends of the terminal straps on the first track of the channel, the
Metal4 terminals of the array links, the ring's tie and IN's pin. A net grows as a tree from
its first pin, and each further pin, nearest first, joins the tree by the cheapest path that
A* finds. The nets are routed one by one in this order:

1. IN, with a cost of its length and then its via count, so it takes the shortest path and,
   of those, the one with the fewest vias. It is kept inside the ring below Metal4.
2. The quiet nets that the device list names: the middle node of each T-switch (Xreset_MID,
   Xdump_MID, Xcal_MID) and the injector's top plate TOP. Their charge reaches IN, so a switching
   wire beside them would add charge to every event.
3. VSS and VDD. Each first gets a strap two tracks wide along every channel that it reaches,
   VSS on the channel's second and third tracks and VDD on the third and second from the top,
   joined by wide Metal4 between the channels. Its pins then join the straps with normal wires.
4. The other nets, from the shortest pin span up, each via costing two track pitches.

After IN and each quiet net is routed, any other net that passes on a node beside one of their
wires pays ten track pitches for it, so the others keep a track away wherever they can and pass
beside them only where there is no other way.

A net that the router can't route is refused with its name and the place where the search
stopped. The generator then gives every channel 2, and then 6, spare tracks and tries again.
If the third attempt is refused too it stops with the router's message and writes no GDS. A
channel starts with its two pin tracks, two tracks for each supply's strap and one track for
every two other nets that reach it, which the integrator's channels need without a spare.

The spare tracks are taken only on a refusal, which the two variants never meet, so their
layouts were drawn once more with 2 and once with 6 spare tracks from the first attempt, each
by a copy of the sources with SPARE_TRACKS changed (not a switch of the product). On the
sources of commit 071fd31 the layouts with 6 spare tracks failed M4.d in both variants: a
route came up to an array terminal through a via alone, and the terminal's Metal4 stub, which
ended at its node, held 0.061 µm² against the 0.144 µm² asked. Each stub now runs from its pad
past its node to the track above, which is held for its net, 0.2 by at least 0.89 µm
(0.178 µm²). With that change the layouts with 2 and with 6 spare tracks pass signoff's DRC
and LVS (``signoff run --only drc,lvs``) and the ring check in both variants. In the
variants' own layouts the change adds 0.24 µm² (beam-loss) and 0.16 µm² (area monitor) of
Metal4 on two stubs each, and nothing else.

Summing node
------------

In both variants IN is routed first with 170.26 µm of wire (Metal1 to Metal4, centre lines) and
26 vias, the generator's printout in ``make all``. The extraction of the same build (signoff's
pex in the sign-off run of commit 6015753, the sum of Magic's wiring capacitors on IN) gives
the figures below. The run of commit ea2aec4, with the longer terminal stubs of the router
section, gives the same on IN (within 0.01 fF) and on the middle nodes, and 0.04 fF
(beam-loss) and 0.02 fF (area monitor) more on TOP, most of it to BOTTOM and VSS.

.. list-table::
   :header-rows: 1

   * - IN's wiring capacitance
     - Beam-loss, before
     - Beam-loss, after
     - Area monitor, before
     - Area monitor, after
   * - to OUT (Cf's plates and fringe)
     - 54.6 fF
     - 54.7 fF
     - 56.9 fF
     - 56.9 fF
   * - to VSS (the ring and the straps)
     - 30.9 fF
     - 36.8 fF
     - 31.0 fF
     - 37.2 fF
   * - to the OTA's TAIL, F1 and F2
     - 67.6 fF
     - 36.3 fF
     - 67.6 fF
     - 36.3 fF
   * - to VDD
     - 21.1 fF
     - 22.1 fF
     - 21.1 fF
     - 22.1 fF
   * - all
     - 193.8 fF
     - 163.7 fF
     - 193.7 fF
     - 164.1 fF

Before is the one-track-per-net layout (commit ef0da64), after this router. Most of the drop is
the coupling to F1 and F2, whose Metal3 tracks ran beside IN's along both channels of the
summing node's bands before. The ring adds 6 fF to VSS.

The quiet nets lost most of their coupling to the switching nets (RST, the INJ controls, the
T-switches' ENB nodes, HIGH_B, BOTTOM and OUT), in the same extractions:

.. list-table::
   :header-rows: 1

   * - Net
     - Beam-loss, before
     - Beam-loss, after
     - Area monitor, before
     - Area monitor, after
   * - Xdump_MID
     - 19.0 fF
     - 1.3 fF
     - 19.1 fF
     - 1.4 fF
   * - Xreset_MID
     - 31.3 fF
     - 2.7 fF
     - 31.4 fF
     - 2.8 fF
   * - Xcal_MID
     - 4.8 fF
     - 0.9 fF
     - 4.9 fF
     - 1.0 fF
   * - TOP, BOTTOM apart
     - 3.8 fF
     - 2.9 fF
     - 3.7 fF
     - 2.9 fF

TOP's coupling to BOTTOM (15.6 fF and 5.3 fF after, 18.6 fF and 8.7 fF before) is the wiring of
Cref's own plates and adds to Cref. A first version of the router without the quiet nets
put INJ_DUMP beside TOP in the area monitor (4.4 fF against 0.2 fF before), which raised the
charge per event from 214.9 fC to 218.3 fC at tt. With the quiet nets the area monitor moves
204.3 fC per event against 199.9 fC from Cref·Vref (204.4 fC in the run of commit ea2aec4).

Area
----

.. list-table::
   :header-rows: 1

   * - Variant
     - Width
     - Height
     - Area
     - Width over height
   * - beam-loss
     - 207.16 µm
     - 138.46 µm
     - 28,682 µm²
     - 1.50
   * - area monitor
     - 217.17 µm
     - 138.46 µm
     - 30,068 µm²
     - 1.57

The figures are the generator's printout in ``make all``. The area stretch row asks at most
50,000 µm². With the one-track-per-net channels the block measured 213.09 µm by 141.14 µm
(30,075 µm²) and 223.10 µm by 141.14 µm (31,488 µm²). The router's channels are narrower and
its wires run over the rows, which more than pays for the ring and the wider gaps around it.
The matched devices drawn one finger at a time with their own diffusion, the array's dummy ring
(34 units) and the space right of the shorter rows still take most of the area.

Checks
------

DRC and LVS are signoff's. The centroid check reads the GDS of every cell with matched groups and
fails when two members' centroids differ by more than a tenth of the group's unit pitch, in x or
in y. A unit is a kit device instance that carries its device name, and its centre is the centre
of its bounding box. The unit pitch is the least distance between two unit centres of the group.
The check also fails when a member or a dummy has other than its fingers times its multiplier in
units. It prints one line per group with the offset and the pitch, and ``make check`` runs it on
both variants. It reads centroids only: AAAAAAA BBBBBBB over BBBBBBB AAAAAAA would pass it, and so
would a turned unit, because neither moves a centroid. The placer draws neither. The fault input_pair_side_by_side (tests/faults/) makes the placer put MP1's units left
of MP2's in both rows. The check then reads an offset of 25.76 µm, seven unit pitches, against a
limit of 0.368 µm, on the beam-loss build.

The ring check (aalvane/checks/ring.py) reads the integrator's GDS with the summing node's
name, flattens it and extracts its nets with KLayout. The ring is the polygon of ptap (Activ and
pSD outside NWell, gates left out) that has a hole. The check fails when there is no such
polygon (a ring with a gap), more than one, or one with two holes, when the ring's contacts do
not reach VSS alone, when a diffusion or gate of IN, or a shape of IN on Metal1 to Metal3, lies
outside the hole, and when such a shape crosses the ring. IN's shapes on Metal4 and above, the
Cf plates and the pin are not held to it, because IN leaves the ring there by design. It prints
the enclosed area and the shapes it holds, and ``make check`` runs it on both variants:

    RING PASS: the VSS ring encloses 6393.4 um2 and holds IN's 2 diffusions, 14 gates and 22, 16
    and 3 shapes on Metal1, Metal2 and Metal3, and IN crosses it with 2 shapes on Metal4 and above

The fault guard_ring_deleted (tests/faults/) makes the generator leave the ring out, and the
check then fails with ``FAIL no closed ptap ring``.
