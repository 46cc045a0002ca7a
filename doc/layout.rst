Layout
======

The saverect core is drawn in Magic by layout/saverect.tcl, from the kit's sg13_hv MOS, rhigh and
cap_cmim generators. The script draws one cell per block, places them in the top cell saverect and
writes build/layout/saverect.gds, with a GDS of each block beside it so that a block can be checked
alone. It finds the kit through PDK_ROOT only. layout/png.py draws doc/layout.png from the GDS.

.. image:: layout.png

Floorplan
---------

Side A is the left half and side B its mirror image. The two comparators stand at the bottom with the
supervisor between them, all with their ports at their top edges. Above them runs a channel of metal4
lines for the gates, the wells, START, START_B, the two RF nets and VSS. Above the channel lies the
DCOUT bus, then the power band with the selectors, the switches and the low-side pair, and on top the
RFP and RFN buses. The three buses are TopMetal1 with TopMetal2 over them.

Each switch is one finger array beside its RF pin. Its drains join on stacked plates of metal3 to
metal5 that rise into the RF bus through a TopVia1 array, and its sources join on plates that drop
into the DCOUT bus the same way. The low-side pair is drawn upside down, so that its drains face the
RF buses and its sources the VSS trunk, a metal5 strap 6 um wide that runs under the DCOUT bus to the
VSS line. Each side's RF strap drops to the channel at the outer edge of the core.

Each selector stands beside its switch, and their n-wells overlap by 1 um, so that the two share one
n-well, ringed by the n+ rings of both blocks on NW and by a p+ ring on VSS. The plan also puts the
comparator's RF-side PMOS in that well. As drawn they sit in a second well on the same NW net, the
top row of the comparator, joined to the first by metal.

Places are the lower left corners of the block outlines in the top cell, in um. Outlines include
wells and rings.

============== ========= ================= =============== ======================================
Block          Instance  Place (x, y)      Size (w x h)    Drawing
============== ========= ================= =============== ======================================
saverect_cmp   xcmp_a    (-0.9, 0.4)       82.5 x 121.7    four rows, three n-wells
saverect_cmp   xcmp_b    (156.0, 0.4)      82.5 x 121.7    mirrored
saverect_sup   xsup      (85.8, 31.4)      63.9 x 90.8     four rows, resistors in the first
saverect_bbs   xbbs_a    (51.4, 141.4)     14.1 x 18.5     one n-well row
saverect_bbs   xbbs_b    (172.0, 141.4)    14.1 x 18.5     mirrored
saverect_hsw   xhsw_a    (5.5, 141.1)      46.9 x 17.1     46 fingers of 10 um
saverect_hsw   xhsw_b    (185.1, 141.1)    46.9 x 17.1     mirrored
saverect_lsn   xlsn      (99.7, 141.4)     38.2 x 17.2     2 x 20 fingers of 10 um, upside down
============== ========= ================= =============== ======================================

Ports
-----

====== ========== ==============================================================
Pin    Layer      Place
====== ========== ==============================================================
RFP    TopMetal1  top edge of the RFP bus, between switch A and the low side
RFN    TopMetal1  top edge of the RFN bus, between the low side and switch B
DCOUT  TopMetal1  DCOUT bus, middle
VSS    Metal5     VSS trunk, middle, under the DCOUT bus
====== ========== ==============================================================

Blocks
------

The power blocks (saverect_hsw, saverect_lsn) are drawn by hand. The gate contacts of each finger
array sit at the bottom and are joined on a metal1 bar 0.6 um wide. We do not use the generator's
own joined-gate option, which puts a metal2 bar 0.1 um from the source and drain strips (M2.b). The
switch gate leaves its bar through arrays of cuts and a metal2 strap 1 um wide, since it carries the
1 pF gate charge in a fraction of a nanosecond. The low-side gates cross over on metal2 lines under
the other device's drain plate.

The other blocks are row blocks. A row holds one or more groups side by side, each in its own tap
ring. NMOS and resistors sit in p+ rings on VSS, PMOS in an n-well with an n+ ring on the well's net.
Sources, drains and top resistor ends rise on metal3 to the metal4 tracks of the channel above the
row, gates and bottom resistor ends drop on metal2 to the channel below. A net with tracks in more
than one place has a metal5 spine, placed near its terminals where metal5 is free. The ports' spines
stand at the right edge and reach the top edge, 0.8 um clear of each other. In the comparator DCOUT,
VSS, G, DRIVE_P, DRIVE_N and PULL have 1 um tracks and spines, the other nets 0.26 um. The MIM
capacitors stand over the NMOS row on metal5 and TopMetal1.

The comparator has four rows: its NMOS, its PMOS on DCOUT, its PMOS on GW beside R_OFF, and its PMOS
on NW beside R_LEAD and R_BIAS. The supervisor has its resistors in the first row, its NMOS in the
next two and its PMOS in the last.

Each row block's part of the script starts with a table of its devices (name, model, W, L, fingers,
nets, row). A change of the netlist is a change of that table, line by line.

- A resized device needs its W, L or fingers changed, nothing else.
- A new device needs one line, with its row. A PMOS goes into the group of its well net, so a new
  well net also needs a group in the row list.
- A new port needs its name in the port list, and in the top cell a channel line and one riser per
  instance.

The channels, spines and stubs follow from the table.

The generators need some care on IHP:

- rhigh is drawn as straight segments in series, joined on metal1. The generator's own snake leaves
  a 0.13 um gap of poly at its last end.
- Magic extracts each rhigh segment's length in whole microns, so every segment is a whole number of
  microns long.
- Magic writes neither nSD nor EXTBlock on rhigh, and writes its pSD only in the first GDS of a
  session. Each segment therefore carries a small read-only GDS cell with these three layers, which
  the script writes itself.
- cap_cmim is drawn by the generator's drawing procedure. Its dialog refuses sides under 2 um, while
  the comparator's capacitors are 1.6 um and the kit's rule (Cmim.a) allows 1.14 um.
- Resistors carry bar 0, and no capacitor carries guard 1.
- The comparator's mirror pairs (MP_SENSE with MP_CORE, MP_REF with MP_X) stand side by side in the
  NW row, in one orientation, with a dummy PMOS at each end of each pair. Their fingers are not
  interleaved, since each of them is a single finger.

Power path
----------

The widths of the power path as drawn:

- Switch plates of metal3 to metal5, 38.6 um wide. 496 Via2 cuts join them to the 47 source and
  drain strips, about ten cuts a strip.
- Low-side plates 17.0 um wide, with 560 Via2 cuts on the 42 strips of the pair. The VSS trunk is
  metal5, 6 um wide.
- RFP and RFN buses 8.1 um high, DCOUT bus 7.5 um high and 238 um long, all TopMetal1 under
  TopMetal2.
- 368 TopVia1 cuts between each switch's drain plate and its RF bus, 368 between its source plate
  and the DCOUT bus, and 152 between each low-side drain plate and its RF bus.

Magic's extraction here is capacitance only, so we estimated the metal resistance of each leg by hand
from the drawn layout. These are not extracted figures. The sheet and via resistances are the
nominal values of the kit's Magic extraction rules: 110 mohm per square on metal1, 88 on metal2 to
metal5, 18 on TopMetal1 and 11 on TopMetal2, 9 ohm per Via1 to Via4 cut and 2.2 ohm per TopVia1 cut.
A leg runs from its pin label to the finger strips of its device.

================================== ============ =============================================
Leg                                Metal, ohm   Largest part
================================== ============ =============================================
RFP pin to switch drains           0.10         Via2 cuts on the drain strips, 0.04 ohm
switch sources to DCOUT pin        0.14         DCOUT bus, 0.07 ohm
RFP pin to low-side drains         0.13         Via2 cuts on the drain strips, 0.06 ohm
low-side sources to VSS pin        0.20         Via2 cuts on the source strips, 0.07 ohm
================================== ============ =============================================

Side B is the mirror image and has the same figures. All legs are within the plan's 0.5 ohm. At the
kit's high-resistance values (20 ohm a Via2 cut, about 17% more on the metals) the largest leg, the
low side to VSS, comes to about 0.30 ohm.

Area
----

The core is 241.9 x 164.6 um, 0.0398 mm2 (saverect.area_um2 of the second run below), twice the
plan's target of 0.02 mm2. The two comparators take 0.0201 mm2 and the supervisor 0.0058 mm2. The
row drawing gives every net its own track in each half of each channel, and the channels take about
half of a comparator's height. The bottom band is also wider than the power blocks need, so most of
the power band is empty. Reaching the target needs a comparator drawn by hand, with shared tracks
and its devices interleaved.

Verification
------------

All runs read the GDS that layout/saverect.tcl writes.

- ``signoff run signoff/saverect_core.toml --only drc,lvs``. DRC passes, with no error in the kit's
  KLayout deck. LVS stops on cells/saverect.spice, which still instantiates saverect_cmp with six
  nets while the comparator has eight ports. The file also has no saverect_sup yet, and it holds the
  ideal wire-estimate capacitors (Cwire_*), which LVS refused in an earlier run.
- The same configuration on a copy of cells/saverect.spice without the Cwire_* capacitors, with
  START and START_B on both comparators and with xsup DCOUT VSS START START_B saverect_sup. DRC
  passes and LVS matches (device kinds, sizes and nets, after parallel devices are merged and
  dummies dropped). Its pex check passes too and gives 2364 fF of wiring capacitance
  (saverect.wiring_fF, extracted layout).
- Each block alone, from its own GDS and its own cell file, in a configuration like the one above.
  DRC passes and LVS matches for saverect_lsn, saverect_hsw, saverect_bbs, saverect_cmp and
  saverect_sup.

A whole run of signoff/saverect_core.toml passes lock and drc. Its lvs and pex stop at the same
mismatch of the top netlist, and spec fails, since the configuration has no row yet.
