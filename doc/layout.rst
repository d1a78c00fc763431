Front-end layout
================

The divider and both detectors are drawn by ``layout/kawmon_front.py``, a gdstk script that
places every device and draws every wire by coordinates. ``make layout`` writes
``build/gds/kawmon_divider.gds``, ``kawmon_peak_pos.gds`` and ``kawmon_peak_neg.gds``, one top
cell each with every port labelled on metal. No GDS is committed. The buffer and the bias are not
drawn and stay schematic, with their estimated wire loads.

Each drawn cell has a configuration of kind analog (``signoff/kawmon_divider.toml``,
``kawmon_peak_pos.toml``, ``kawmon_peak_neg.toml``), which runs the kit's KLayout DRC deck,
Magic's full DRC rules, LVS against ``cells/``, a capacitance-only extraction and the bench of the
cell's locked row on that extraction. ``signoff/kawmon.toml`` gives the three cells their
``layout`` key with ``parasitics = "c"``, so every bench of the whole circuit simulates the
extracted front end. ``make layout-png`` draws the pictures below from the GDS with the klayout
Python module.

Devices
-------

Transistors are drawn as vertical poly fingers over one diffusion, with contacted source and
drain strips of 0.29 um and a poly bar joining the fingers above or below the diffusion. The
implants, the n-well around p devices and the lvtn layer around low-threshold gates are drawn
with each device. Taps are separate contacted strips: only vss taps the substrate, and every
n-well is tied by its own n-tap to the pfets' body net.

MIM capacitors are cap_mim_m3_1, with the bottom plate on met3 and the top plate on met4 over a
field of via3 cuts. The kit's model has no bottom-plate parasitic, so that capacitance now comes
from the extraction.

Long res_high_po resistors are drawn as series bodies, each with its own heads. The kit's model
adds a head resistor and 0.247 um to every body, about 1 um of body at w = 0.35, so each body is
drawn shorter than l/n and the chain keeps the resistance of one long body at the nominal
corner. The schematics list the same bodies (``xrgain1`` to ``xrgain8``, ``xrmiller1`` to
``xrmiller8``, ``xrdrive1`` to ``xrdrive6``, ``xrfilter1`` to ``xrfilter20``), because LVS
compares their summed length.

Divider
-------

.. image:: layout_kawmon_divider.png

The 16 units of the sense stack, the 13 units of the 4 V array, the 46 units of the 16 V array and
both trims sit in one array of 11 by 11 sites on a 13.5 um pitch. The 2.5 um gap between capm
edges keeps unrelated met3 1.34 um from each capm, as Magic's capm rules need, and leaves room for
0.6 um plate tabs. Each group is point-symmetric about the centre, so every centroid lies on it.
Top row first (F 16 V, V 4 V, 1 to 4 the sense elements XCS1x to XCS4x, t and T the 4 V and 16 V
trim halves, a dot a dummy):

::

    . . . . . . . . . . .
    . F F F T V . F F F .
    . F F F V V V F F F .
    . F F 1 4 V 4 1 F F .
    . F F 2 3 V 3 2 F F .
    . F F F t V t F F F .
    . F F 2 3 V 3 2 F F .
    . F F 1 4 V 4 1 F F .
    . F F F V V V F F F .
    . F F F . V T F F F .
    . . . . . . . . . . .

- Each trim is split into two halves on opposite sides of the centre (two 5.35 um cells for the
  4 V range, two 9.0 um cells for the 16 V range), so the trims are centred as well.
- Store reaches every store unit in the same way: three via4 cuts (one on a trim) up to a met5
  strap over its row. Vertical met5 straps over columns -4, 0 and +4 join the rows, and the
  column-0 strap carries store down to the reset gate. The straps skip the sense and dummy units.
- The sense stack's links are via3 cuts on tabs of the bottom plates, outside both capms. The
  four quadrants of each sense node are joined on met2 and met1 under the middle of the array.
  The bottom plates of XCS11 to XCS14 face the pad.
- The bottom plates of the 4 V array and of the dummies are bridged on met3 to vss, those of the
  16 V array to far. The far bus leaves the array at the bottom, on the sides away from the sense
  block, and runs under the dummy ring to the range switch.
- The 42 dummies (the ring and two sites inside) have both plates on vss, and LVS drops them as
  shorted devices.
- The range T-switch, the reset gate and the six input inverters sit in one row under the array,
  on one substrate tap rail. Each transmission gate's pfet has its own n-well and n-tap.

Negative detector
-----------------

.. image:: layout_kawmon_peak_neg.png

The nfets stand on a p-tap rail (vss) and the pfets under an n-tap rail (vdd). The loop nodes are
kept in two tight clusters, because their wiring capacitance moves the held step (see
``doc/design_notes.rst``, "Wiring on the detector loop nodes"):

- The input pair is one diffusion in ABBA order (in on the outer fingers), with dummy poly at
  both ends. The mirror loads above it are ABBA on one gate, and both share one ota column.
- The sink, the ota diode and its clamp share a diffusion beside the pair and meet the stage's
  gate on one 4 um ota strap. The Miller capacitor sits left of the loads.
- The stage drain, the diode stack and the drive clamp share one column, joined to the pass
  pair's gate by a 3.4 um met2 strap. Both resistors' drive ends meet on one short riser.
- The hold's only diffusions are xpass_inner, xpreset and xpresetp. The two nfets sit in a vss
  p-tap ring and xpresetp in a vdd n-tap ring. The hold capacitor sits over the reset inverters,
  away from the loop, and hold runs on met3 over the vss rail.
- xshunt sits below the vss rail in its own n-well, tied to vrest along its length.

Positive detector
-----------------

.. image:: layout_kawmon_peak_pos.png

Every device with a terminal on drive (the loads' output, the gain resistor's end, the diode and
pass pairs, the comparator's drive input and the clamp) sits in one cluster, joined by one
vertical li wire through the input pair's drive strip, two shared poly gate bars and the loads'
drive strip. The shunt stands beside the comparator with a gate contact of its own. The input pair and the loads are ABBA with dummy transistors at both ends,
tied to their rails. The pass pair, the diode pair, the clamp and the loads share one n-tap ring;
xpresetp has its own n-tap ring and xpreset its own p-tap ring, so hold carries only the
schematic's junctions. The gain resistor is eight horizontal bodies, chained so that both ends
face the cluster, with the source resistor standing on its source end.

The shunt's gate filter sits above the cluster's ring: twenty horizontal res_high_po bodies of
24.08 um joined at alternate ends by met1 straps (``xrfilter1`` to ``xrfilter20``), and the
7.07 um filter capacitor above them. drive rises on met3 from the middle of the loads' drive strip
to the first body, and the last body's end comes down on met4 to the shunt's gate contact. The
capacitor's bottom plate is tied to a substrate strip beside it, so it reaches vss through the
substrate and not through metal.

Checks and figures
------------------

The whole ``signoff run`` of each cell's configuration gave these figures, at ab75285 for the
divider and the negative detector and at a58d55d for the positive detector:

================ ============ ========= ======== =================== ======================
cell             area (um2)   DRC       LVS      wiring (fF, Magic)  locked row (extracted)
================ ============ ========= ======== =================== ======================
kawmon_divider   26768        0, 0      match    1338                met at every corner
kawmon_peak_pos  4729         0, 0      match    156                 met at every corner
kawmon_peak_neg  1655         0, 0      match    90                  met at every corner
================ ============ ========= ======== =================== ======================

DRC counts are KLayout's deck and Magic's full rules. The planted layout fault
(``tests/faults/open_4v_unit.patch``, one 4 V unit without its via4) fails the divider's LVS.
