Layout
======

The saverect core is drawn in Magic by layout/saverect.tcl, from the kit's sg13_hv MOS, rhigh and
cap_cmim generators. The script draws one cell per block, places them in the top cell saverect and
writes build/layout/saverect.gds, with a GDS of each block beside it so that a block can be checked
alone. It finds the kit through PDK_ROOT only. layout/png.py draws doc/layout.png from the GDS.

.. image:: layout.png

Floorplan
---------

Side A is the left half and side B its mirror image. The supervisor stands in the middle of the bottom
band with a comparator on each side of it, all three with their ports at their top edges. Above them
runs a channel of metal4 lines for the gates, the wells, START, VSS, START_B and the two RF nets. Above
the channel lies the DCOUT bus, then the power band with the selectors, the switches and the low-side
pair, and on top the RFP and RFN buses. The buses are TopMetal1 with TopMetal2 over them.

Each switch is one finger array beside its RF pin. Its drains join on stacked plates of metal3 to
metal5 that rise into the RF bus through a TopVia1 array, and its sources join on plates that drop
into the DCOUT bus the same way. The low-side pair is drawn upside down, so that its drains face the
RF buses and its sources the VSS plate between the two devices. That plate continues on metal5 as a
strap 5.7 um wide up to the top edge between the RFP and RFN buses, where it carries the VSS pin, and a
metal5 trunk 6 um wide runs from it down under the DCOUT bus to the VSS line of the channel. Each
side's RF strap drops to the channel at the outer edge of the core.

Each selector stands beside its switch, and their n-wells overlap, so that the two share one n-well,
ringed by the n+ rings of both blocks on NW and by a p+ ring on VSS. A metal1 bridge joins the two n+
rings. The comparator's RF-side PMOS sit in a second well on the same NW net, joined by metal.

============== ========= =============== ==============================================
Block          Instance  Size (w x h)    Drawing
============== ========= =============== ==============================================
saverect_cmp   xcmp_a    54.0 x 96.1     four bands, input stage at the bottom
saverect_cmp   xcmp_b    54.0 x 96.1     mirrored
saverect_sup   xsup      52.6 x 95.9     divider, kick row, three rows, tall field
saverect_bbs   xbbs_a    7.6 x 17.0      two devices in one n-well
saverect_hsw   xhsw_a    46.9 x 17.1     46 fingers of 10 um
saverect_lsn   xlsn      43.7 x 17.2     2 x 20 fingers of 10 um, upside down
============== ========= =============== ==============================================

Sizes are the outlines of the block cells in um, wells and rings included.

Ports
-----

====== ======================= ================================================================
Pin    Layer                   Place
====== ======================= ================================================================
RFP    TopMetal1 and TopMetal2 top edge of the RFP bus, between switch A and the low side
RFN    TopMetal1 and TopMetal2 top edge of the RFN bus, between the low side and switch B
DCOUT  TopMetal1 and TopMetal2 DCOUT bus, middle
VSS    Metal5                  top edge, on the strap between the RFP and RFN buses
====== ======================= ================================================================

The RF and DCOUT pins are drawn on the TopMetal1 bus, which TopMetal2 covers, and Magic writes their
labels on TopMetal2 (134/25). The VSS label is on Metal5 (67/25).

Hand-placed blocks
------------------

The comparator, the supervisor and the selector are placed device by device, each by its own line of
the script, to the right of its neighbour in the same row (``beside``) or at a given place
(``first``). Their devices are drawn without the generator's via1 and metal2, so that metal2 tracks
may cross them. The layers have fixed roles.

- Metal1 carries the source and drain strips, the gate bar of each device and short drops from a
  strip or a gate bar to a track.
- Metal2 carries the tracks. A track is drawn at a height chosen by hand through the terminals of one
  net, with a via1 on each strip or drop.
- Metal3 carries the risers that join two tracks of one net in different places, and the port
  spines, at the edges of the comparator and over the supervisor's tall resistor field. Each port's
  spine runs up to a metal5 pin at the top edge.
- Metal4 carries only the straps from the plates of the supervisor's capacitors to its port spines
  and to the TAP riser.

A row of NMOS and the PMOS row above it share a channel of tracks. The NMOS drains rise into it and
the PMOS gates drop into it, so that an inverter output that drives the next stage is one track. The
NMOS sources join a track over their row, which ends on the p+ tap on either side. The PMOS sources
on DCOUT run straight up on metal1 to the n+ tap above their row.

A change of size is one edit.

- A device's W, L or finger count is its own line, and the devices to its right follow it. A band's
  n-well and taps close over the tallest PMOS of the band.
- MP_SENSE and MP_X are drawn in two halves, whose size is set once (``sense_half``, ``x_half``).
- The supervisor's sense pair is one list of pieces and finger counts (``pair``), which ``chain``
  abuts on one diffusion between two dummies.
- A new device needs its line and one track line for each of its nets.

Comparator
----------

The comparator has four bands, from the bottom up in signal order.

===== ==================================================================================
Band  Devices
===== ==================================================================================
1     input stage in one n-well on NW, with MN_BIAS, MN_SENSE, MN_HOLD, MN_XD, MN_CORE,
      MN_REF, R_OFF and R_LEAD in the NMOS row below it
2     arming delay, first stage and hold latch, NMOS row under a PMOS row on DCOUT
3     second stage, pre-drivers and the mode reference, with R_SHIFT and R_DETECT
4     output devices, the phase guard and the mode drive, with MN_UP_ON at the right end of
      the NMOS row under MP_UP_ON and MP_UP
===== ==================================================================================

R_BIAS stands to the right of bands 2 and 3, outside their wells. RF and RFOTHER run on spines at the
left edge. START, VSS, START_B, DCOUT, G and NW run on spines at the right edge, in that order, so
that VSS lies between START and START_B, and the START pins face the supervisor.

The input stage is one cluster. Its n-well row holds, from the left, MP_SHORT, the sense pair, the X
pair, MP_LEAD and MP_DETECT, all in one orientation. MN_SENSE, MN_XD, MN_CORE and MN_REF sit below the
pairs, and C_XS and C_CR are cap_cmim on metal5 over the cluster, each beside the tracks of its two
nets.

- The sense pair is built from fingers of 1 um by 0.5 um. MP_SENSE is two diffusions of two fingers
  and MP_CORE one diffusion of two fingers between them, so that the pair is common-centroid.
- The X pair is built from fingers of 0.5 um by 0.5 um. MP_X is two diffusions of four fingers and
  MP_REF one finger between them, so the 8:1 ratio is also common-centroid.
- Each diffusion has a dummy finger of the same width and length abutted on each end strip. A dummy's
  gate and far strip are tied to the shared strip, so LVS drops it.
- Each half of MP_SENSE joins its drain to its gate bar on the middle strip, so that SENSE is one
  channel track under the pair, shared with the drains of MN_SENSE. REF is likewise one track under
  the X pair, shared with the drain of MN_REF.
- The two sources of the pairs differ (SOURCE and DCOUT, RF and LEAD), so the diffusions of a pair
  cannot be one. The ratio is set by whole fingers on separate diffusions instead.

R_OFF is six segments and R_LEAD three. R_OFF's last segment ends at its bottom, so its far end
leaves on a track under the resistor and rises to SOURCE on metal3. MN_XD stands 1 um right of
MN_HOLD, and the riser of X stands 1.7 um inside MP_X, clear of the riser of HOLD.

Supervisor
----------

The supervisor has the divider at the bottom, two NMOS rows above it and the PMOS row on top, with
the output inverters and MP_KEEP at the right end of their rows. XR_UPPER, XR_PTAT and 520 um of
XR_LOWER stand in segments of up to 52 um under C_START, C_HOLD and C_KICK. The other 660 um of
XR_LOWER is a second resistor in series, in a field of 83 um segments to the right of the rows beside
XR_HYST and XR_KEEP. The four port spines run over that field on metal3, and C_TAP lies over it.

The sense pair is one diffusion of eighteen fingers of 8 um by 1 um in the lower NMOS row. Counted in
pairs of fingers that share a drain, the order from the left is D D D D S D D D D, with D for
MN_DIODE and S for MN_SENSE. Both devices therefore have their centroid at the middle of the row, and
each has as many fingers that conduct to the left as to the right. A dummy finger of the same size is
abutted on each end, with its gate on VSS. MN_MIRROR fills the upper NMOS row, sixteen fingers
between two dummies of their own. MP_DIODE is the last finger of the diffusion of MP_LOAD, which has
a dummy at each end as well, so the dummy beside MP_DIODE lies on PG.

The kick devices form a short row of their own over the top of XR_UPPER, under C_HOLD and left of
the metal1 drop that takes H up from XR_UPPER. From the left they are MN_CLEAR, MN_KICK, MN_MUTE and
MN_DRAIN, one finger each with the gate contact at the bottom as in the other rows. MN_KICK and the
two devices that copy its current therefore stand side by side in one orientation, 1 um apart. The
row lies inside the p+ tap of the NMOS rows, and its sources join the tap's left side on a track over
the row.

- TAP leaves the bottom ends of XR_UPPER, XR_PTAT and XR_LOWER and rises on metal3 to the gates of
  MN_SENSE at its second finger, clear of the H riser above the first. D leaves the top of XR_PTAT
  into the channel under the sense pair, where it meets the diode gates, and rises to MN_MIRROR.
- H runs from the top of XR_UPPER on metal3 to a track over the PMOS row, which joins MP_HYST and the
  top of XR_HYST.
- XR_KEEP's top end joins the drains of MP_KEEP on a track over the PMOS row, and its bottom end the
  START spine.
- KICK joins the gates of MN_KICK, MN_MUTE and MN_DRAIN on a track under the kick row, which runs to
  C_KICK's bottom plate. MN_KICK's drain turns to its gate, and a short track over the row joins it
  to the drain of MN_CLEAR. The gate of MN_CLEAR takes START on a track 1 um lower, which runs to the
  START spine.
- PG leaves MN_DRAIN on a track over the row to the metal3 lead of C_HOLD's top plate. SENSE leaves
  MN_MUTE on a track above the diffusion of MN_DRAIN and rises on metal3, between the H and TAP
  risers, to its track in the sense pair.
- C_START (DCOUT to START) lies over the divider and C_START_B (START_B to VSS) over the three rows.
  C_HOLD (PG to START_B) and C_KICK (START_B to KICK) stay over the upper part of the divider. C_TAP
  (TAP to DCOUT) lies over the tall field, with its top plate 5.1 um from that of C_START, well
  beyond the kit's TopMetal1 spacing of 1.64 um (TM1.b).
- The supervisor uses no other metal5, so the bottom plates of C_START, C_START_B, C_HOLD and C_TAP
  and the top plates of C_START, C_START_B, C_TAP and C_KICK join their nets on metal4 straps.
  C_TAP's TAP strap runs in the gap between C_START and C_HOLD, under no other plate, to the TAP
  riser. C_HOLD's top plate rises on metal3 to the PG track over MN_MIRROR, and C_KICK's bottom plate
  drops on metal3 to the KICK track.

Wiring capacitance
------------------

We take a net's wiring capacitance as the sum of the capacitors that name the net in the merged
netlist, as layout/merge.tcl prints it at the end of ``make extract``. The sum holds the capacitance
to VSS and DCOUT and the coupling to every other net, and it includes the metal of the devices' own
strips. The merge splits the capacitance of each rhigh body and its links between the resistor's
ends, so a net at a resistor's end carries that share as well. All figures are extracted.
Comparator B has the same figures as comparator A.

========= ============================ ============================
Net       Before the final netlists    This drawing, fF
========= ============================ ============================
SENSE     6.0                          5.92
CORE      11.1                         10.53
X         7.0                          6.15
REF       6.3                          6.55
LEAD      3.7                          5.51
START     99.2                         152.04
START_B   120.4                        152.23
========= ============================ ============================

LEAD grew with R_LEAD from 16 to 24 um, and REF with MN_REF. CORE, SENSE, X and REF are still above
the aim of 4 fF, and we have not yet moved stage 1, MP_HOLD and MN_CORE next to MP_CORE. START and
START_B are whole-core figures. They rose with the bottom plate of C_START over the divider, the
gate of MN_UP_ON in each comparator and the metal4 straps to the supervisor's spines. The
supervisor drawn for the weak-inversion sense pair took 1.9 fF off START and 2.2 fF off START_B.

The supervisor netlist that added C_TAP also moved two capacitor plates, which added 3.48 fF on
START and 14.74 fF on START_B against the drawing before it (147.23 and 134.73 fF, both from ``make
extract``). START_B took C_HOLD's bottom plate, a metal5 square of 17 um over the divider that was on
VSS, with its strap under C_LEAD and the START_B spine run down to it. In Magic's netlist START_B
gained 7.3 fF to VSS, 2.0 fF to DCOUT, 1.5 fF to PG, 1.1 fF to D and 0.8 fF to TAP. START gained
C_LEAD's top plate with its lead and track, which were on DCOUT before. TAP carried 133.81 fF in that
drawing (``make extract``) against 127.45 fF before C_TAP, from layout/merge.tcl run by hand on the
earlier extraction with xsup_tap added to its nets. Of the 133.81 fF, 18.61 fF were capacitors that
name TAP in Magic's netlist, and the rest the share of the bodies and links of the three divider
resistors.

The present supervisor netlist removed C_LEAD and added C_KICK, MN_KICK, MN_DRAIN, MN_MUTE and
MN_CLEAR. Against the drawing before it (150.71, 149.47 and 133.81 fF, ``make extract``), START rose
by 1.33 fF, START_B by 2.76 fF and TAP by 0.42 fF to 134.23 fF. START lost C_LEAD's top plate with
its lead and track, and gained the gate track of MN_CLEAR. START_B gained C_KICK's top plate and its
strap. The figures below come from the merged netlist of ``make extract``.

- KICK carries 8.70 fF, which ``make extract`` now prints. Of this, 4.52 fF are to VSS, 1.95 fF to
  START_B and 1.26 fF to START. In a first drawing the START track of MN_CLEAR ran 0.3 um beside
  the KICK track, and ``make extract`` gave 3.07 fF from KICK to START, so the START track now runs
  one pitch lower.
- PG carries 32.44 fF against 31.35 fF before, and SENSE 11.23 fF against 9.57 fF, from
  layout/merge.tcl run by hand on both extractions with xsup_pg and xsup_sense added to its nets.
  SENSE gained 0.70 fF to VSS, 0.34 fF to H and 0.30 fF to TAP.

Area
----

The core is 174.6 um wide, twice the comparator and the supervisor with their gaps, and covers
0.0247 mm2 (saverect.area_um2 = 24674 in the core sign-off run below), within the plan's 0.025 mm2.
The supervisor's capacitors add no area, since they lie over its divider, its rows and its tall
field. The supervisor is 52.6 um wide and 95.9 um tall, just within the comparators' height. The
longer divider did not widen it, since XR_LOWER goes on in the field under the port spines. The kick
row stands in room that was free over XR_UPPER, and C_KICK in the place of C_LEAD, so the area did
not change with them.

Generators
----------

The generators need some care on IHP.

- rhigh is drawn as straight segments in series, joined on metal1. The generator's own snake leaves
  a 0.13 um gap of poly at its last end.
- Magic extracts each rhigh segment's length in whole microns, so every segment is a whole number of
  microns long. A resistor of odd length has an odd count of segments and ends at the top of its
  last one.
- Magic writes neither nSD nor EXTBlock on rhigh, and writes its pSD only in the first GDS of a
  session. Each segment therefore carries a small read-only GDS cell with these three layers, which
  the script writes itself.
- cap_cmim is drawn by the generator's drawing procedure. Its dialog refuses sides under 2 um, while
  the comparator's capacitors are 1.6 um and the kit's rule (Cmim.a) allows 1.14 um.
- Without its vias the MOS generator draws the diffusion 0.095 um above the cell's origin, and the
  gate contact's metal1 is 0.04 um narrower than the gate length.

Power path
----------

The switch plates are metal3 to metal5, 38.6 um wide, and the low-side plates 17.0 um wide. Our hand
estimate of the metal resistance of each leg, from the sheet and via resistances of the kit's Magic
extraction rules, gave 0.10 to 0.20 ohm on an earlier drawing, within the plan's 0.5 ohm. The power
blocks are unchanged since, except that the low-side devices now stand 7 um apart for the VSS strap,
and the DCOUT bus is now 179 um long against 274 um then. We have not redone the estimates.

Verification
------------

All runs read the GDS that layout/saverect.tcl writes, against cells/saverect.spice and the block
files it includes.

- ``make extract`` builds the layout, extracts it through layout/extract.toml, whose LVS matches,
  and merges the netlist to 582 elements with 1812 fF of wiring capacitance (extracted).
- ``make antenna`` reports 0 violations.
- ``signoff run signoff/saverect_core.toml`` passes. DRC finds no error in the kit's KLayout
  deck. LVS matches after dummies are dropped and parallel fingers merged. The surplus row is met on
  the extracted core with 2653, 1285 and 3373 uA at typical, slow and fast, and the planted layout
  fault is caught by LVS.
- Each circuit fault (the pre-driver and the bias resistor) applies with ``patch -p1`` to a copy of
  the tree, and ``make extract`` on it still matches LVS.

We have not rerun the rect bench on this drawing. Density rules were not run.
