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
comparator's RF-side PMOS in that well. As drawn they sit in a second well on the same NW net, in the
bottom row of the comparator, joined to the first by metal.

Places are the lower left corners of the block outlines in the top cell, in um. Outlines include
wells and rings.

============== ========= ================= =============== ======================================
Block          Instance  Place (x, y)      Size (w x h)    Drawing
============== ========= ================= =============== ======================================
saverect_cmp   xcmp_a    (-0.9, 0.4)       100.8 x 146.1   five rows, two n-wells on NW
saverect_cmp   xcmp_b    (174.3, 0.4)      100.8 x 146.1   mirrored
saverect_sup   xsup      (104.1, 49.0)     63.9 x 97.5     four rows, resistors in the first
saverect_bbs   xbbs_a    (51.4, 165.8)     14.1 x 18.5     one n-well row
saverect_bbs   xbbs_b    (208.7, 165.8)    14.1 x 18.5     mirrored
saverect_hsw   xhsw_a    (5.5, 165.5)      46.9 x 17.1     46 fingers of 10 um
saverect_hsw   xhsw_b    (221.8, 165.5)    46.9 x 17.1     mirrored
saverect_lsn   xlsn      (117.7, 165.8)    38.7 x 17.2     2 x 20 fingers of 10 um, upside down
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
VSS, G, DRIVE_P, DRIVE_N and PULL have 1 um tracks and spines, the other nets 0.26 um.

Each row block's part of the script starts with a table of its devices (name, model, W, L, fingers,
nets, place). A change of the netlist is a change of that table, line by line.

- A resized device needs its W, L or fingers changed, nothing else.
- A new device needs one line, with its row, or its row and group. A PMOS goes into a group of its
  well net, so a new well net also needs a group in the row list.
- A new port needs its name in the port list, and in the top cell a channel line and one riser per
  instance.

The channels, spines and stubs follow from the table.

Comparator
----------

The comparator's slow nodes run on a few to 30 uA, so every fF of wire on them costs delay. Its
rows therefore follow the signal from the bottom up. A row's drains rise into the channel above it,
where the gates of the next row drop, so a net that feeds the next row needs no more than a short
spine across that channel. Within a row the devices of each net stand next to each other.

===== ================================ ==============================================================
Row   Groups, left to right            Devices
===== ================================ ==============================================================
0     VSS, NW, VSS                     R_OFF, MN_BIAS and MN_SENSE, then the input pairs in one
                                       n-well with MP_SHORT and MP_LEAD at its ends, then MN_CORE,
                                       MN_XD, MN_HOLD, MN_REF and R_LEAD
1     VSS, DCOUT, VSS, DCOUT           arming delay (with MP_SET1), then the hold latch and the
                                       first stage, MN_S1 and MP_S1 facing each other at the middle
2     VSS, DCOUT                       R_BIAS, then the second stage
3     VSS, NW, DCOUT, VSS              mode drive reference and MP_DETECT, then the pre-drivers
4     GW, VSS                          the PMOS on GW with MP_OUT last, then MN_OUT, MN_ENABLE,
                                       MN_DOWN, MN_LIFT and MN_TIE_ON
===== ================================ ==============================================================

The input pairs keep the plan's rules. MP_SENSE with MP_CORE and MP_REF with MP_X stand in one
n-well, in one orientation, with a dummy at each end of each pair. C_XS and C_CR are cap_cmim over
row 0, each centred on the terminals of its two nets. C_SHIFT stands over row 3. The rhigh
resistors of the comparator are cut into segments of 5 um or less, so that R_OFF and R_LEAD are
about as tall as the NMOS beside them.

Four rules of the drawing keep the wires of these nets short and away from VSS, DCOUT and the RF
nets.

- In each channel X, LEAD, REF and CORE take the tracks nearest the rows, in that order, so that X
  and REF do not lie side by side, since MP_X amplifies their coupling. Then come the other local
  nets that have tracks in both halves of the channel, then the rest. The ports take the middle of
  the channel, so no local stub crosses a port track.
- Channel tracks are 0.75 um apart in the comparator and the supervisor, against 0.5 um elsewhere.
- Spines keep 0.8 um of metal5 to each other in the comparator and the supervisor.
- A device of 10 um or less joins each terminal on its ring's net to the ring straight up on metal2.
  Its VSS or DCOUT sources then take no metal3 stub beside its drain.

The supervisor uses the same rules, with TAP, SENSE, SENSE_B and H nearest its rows.

Some feedback nets must run back to a lower row. HOLD runs from the latch in row 1 to MN_HOLD in
row 0, since MN_HOLD drains onto X. DELAY and ARM run from the arming delay in row 1 to MP_LEAD and
MP_SHORT in row 0, since those share the input pairs' n-well and drain onto LEAD and SOURCE.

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

Wiring capacitance of the comparator
------------------------------------

We take a net's wiring capacitance as the sum of the Cw entries on that net in
build/extracted/saverect_merged.spice, written by ``make extract``. The sum holds the capacitance to
VSS and DCOUT and the coupling to every other net, and it includes the metal of the devices' own
source and drain strips. The figures are for comparator A (extracted). Comparator B has the same
figures to 0.1 fF. The previous drawing had all its NMOS in one row and a track per net across the
comparator. Its figures were summed the same way from the extraction of that drawing, and a dash
marks a net that was not summed there.

========= ======================= ====================== ======================================
Net       Previous drawing, fF    This drawing, fF       Remark
========= ======================= ====================== ======================================
X         -                       10.4
REF       20.2                    10.5
CORE      34.8                    12.9                   also reaches MP_HOLD in row 1
LEAD      -                       7.7
SENSE     23.2                    14.8
SOURCE    20.9                    11.1
BIAS      30.3                    22.0                   R_BIAS in row 2, 14 fF of it to VSS
STAGE1    28.0                    13.3
STAGE2P   20.5                    15.0
STAGE2N   -                       10.8
DRIVE_P   42.9                    28.6                   12 fF of it to DCOUT
DRIVE_N   19.7                    14.1
HOLD      27.7                    20.3                   runs back to MN_HOLD in row 0
HOLD_B    -                       14.3
DELAY     23.0                    15.0                   runs back to MP_LEAD in row 0
DELAY_B   -                       10.2
ARM       -                       9.0                    runs back to MP_SHORT in row 0
PULL      31.0                    26.7
GW        34.6                    36.6
========= ======================= ====================== ======================================

X, REF, LEAD, SOURCE, STAGE2N, ARM and DELAY_B meet the aim of 12 fF. CORE comes within 1 fF of it.
SENSE, STAGE1, STAGE2P, DRIVE_N, HOLD, HOLD_B and DELAY do not, and DRIVE_P is far from it. Of what
is left on X, REF and CORE, half to four fifths is coupling to other nets rather than to VSS and
DCOUT, mostly to NW, to the RF nets and to each other. These nets sit on the input pairs in the
NW well and on MN_CORE and MN_REF, whose sources are on RFOTHER.

We checked the effect with a scratch climb run, which is not a project bench. It holds DCOUT at
1.5 V through 1 ohm at the slow corner, with about 3.4 Vpp across the RF pins, for 24 periods. It
reports what the macro delivers beyond the 2 kohm load, and the reverse charge of the last 10
periods.

================================================== ================= ==================
Netlist (slow, DCOUT held at 1.5 V)                Surplus, uA       Reverse charge
================================================== ================= ==================
schematic                                          +146              7.2%
this drawing, extracted                            -110              20%
this drawing, extracted, wiring of the             +310              0.9%
comparators' own nets removed
================================================== ================= ==================

The schematic row is cells/saverect.spice flattened as it stands. The previous drawing gave
-911 uA and 115% reverse charge in the same run, extracted, at a time when the schematic gave about
+500 uA. The comparator's start-up devices have changed since, so the two drawings compare only
roughly. The comparator's wiring still costs 420 uA of surplus at slow, and the drawn core falls
256 uA short of the schematic, so it does not yet climb at 1.5 V. Scratch climbs on
intermediate netlists of this drawing, whose figures differ from the table by 2 fF or less, split
the loss as follows.

- Removing the wiring of X and REF recovers about 300 uA, of CORE alone about 150 uA, of the driver
  nets about 110 uA and of the latch and delay nets about 60 uA.
- For X, REF, CORE and LEAD together, removing their coupling to other nets recovers about 300 uA,
  and removing their capacitance to VSS and DCOUT about 100 uA.

The next step is a hand-drawn input stage, with X, REF and CORE joined on metal1 and metal2 between
neighbouring devices, no channel tracks, and the RF-side strips kept away from them.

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

These estimates were made on the previous drawing, with a core 37 um narrower. The wider
comparators now stretch the DCOUT bus to 274 um and move the switches outwards, which lengthens
the bus parts of the legs by about a fifth. On the DCOUT bus that is about 0.015 ohm more, so all
legs stay within 0.5 ohm. We have not redone the estimates.

Area
----

The core is 279.1 x 188.9 um, 0.0527 mm2 (saverect.area_um2 of the run below), 2.6 times the plan's
target of 0.02 mm2. The two comparators take 0.0295 mm2 and the supervisor 0.0062 mm2. The
comparator grew from 82.5 x 121.7 um to 100.8 x 146.1 um, since it now has five rows, more groups
and channels spaced 0.75 um apart, and every net still has its own track in each half of each
channel. The bottom band is also wider than the power blocks need, so most of the power band is
empty. Reaching the target needs a comparator drawn by hand, with shared tracks and its devices
interleaved.

Verification
------------

All runs read the GDS that layout/saverect.tcl writes, against cells/saverect.spice and the block
files it includes, with the comparator of the start-up mode drive and the gate well.

- ``make extract`` builds the layout, extracts it through layout/extract.toml, whose LVS matches,
  and merges the netlist to 972 elements with 2466 fF of wiring capacitance (extracted).
- ``signoff run signoff/saverect_core.toml --only drc,lvs`` passes. DRC finds no error in the kit's
  KLayout deck, with density and antenna rules not run. LVS matches device kinds, sizes and nets,
  after parallel devices are merged and dummies dropped.

We did not run the configuration's pex, spec or fault checks, nor the blocks alone, on this drawing.
