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

Transistors stand in rows, two rows to a band, with a Metal3 routing channel between the rows of
a band. The lower row is drawn upright and the upper one mirrored, so both rows face the
channel with their drain bars, and each device terminal reaches its net's track on a Metal2
strap. A net that reaches more than one channel, or the capacitor array, gets a Metal4 riser
right of the rows, with a Via3 at each of its tracks. The bands are stacked from the bottom:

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
right end of their rows, and the Cf array stands to the right of them, level with the top of the
block. The placement rule (aalvane/layout/placement.py) puts a band with a summing-node group or
device above the others, so this floorplan follows from the device list. The cal switch's MSB
drives CAL_OUT and stays in band 1.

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
own units: the top plate goes up through TopVia2 and over the array on TopMetal2, the bottom
plate goes down through a Via4 in the middle of the gap (0.855 µm from either MIM) and under the
array on Metal4, each to a pad left of the ring. The ring itself is joined to VSS at its left
column.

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
     - 213.09 µm
     - 141.14 µm
     - 30,075 µm²
     - 1.51
   * - area monitor
     - 223.10 µm
     - 141.14 µm
     - 31,488 µm²
     - 1.58

The figures are the generator's printout in ``make all``. The area stretch row asks at most
50,000 µm². The block was 333.3 µm by 47.0 µm (15,671 µm², width over height 7.1) before the
placement of this page. The area nearly doubled, because the matched devices are drawn one
finger at a time with their own diffusion, the array gained its dummy ring (34 units), and the
bands leave the space right of the shorter rows empty.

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

The guard ring around the summing node and our own router come next. Until then the channels
above route every net, and aalvane:layout:guard_ring and aalvane:layout:router stand in
signoff/pending.
