# Bias layout: gate bar joints, shared rings and a split pfeed

The first build of the redrawn bias cell (filter MOS capacitor, enable
dummies, 1:4 PMOS mirror) failed DRC in two ways, and the next one failed
LVS.

- The nb_core bars of XFC and XDC and the nb_buf bars of XDB and XBDIODE were
  carried past the end strips by rectangles as tall as the generator's bars
  over its gate pads (0.29 um). Over the strips the generator narrows its bars
  to 0.2 um, so every joint left a 45 nm notch (M2.b, 32 places). The
  extensions are now 0.2 um tall.
- XDC first shared its top ring line with the lowest XFC row. The two rows
  differ in length, so the generator spaces their ring contacts differently,
  and where the rings overlapped the contacts merged into short bars (CntB.a1,
  CntB.b, CntB.b2 and CntB.h1, 915 items). XDC now has a ring of its own
  0.48 um below the rows. Rings are shared only where the shared side has the
  same length in both devices (the four XFC rows, XDB with XBDIODE, the two
  reference devices, the two halves of XBDEG).
- LVS then found the pair's gates on a net of their own, apart from pfeed. A
  loop over the enable drivers reused the name of the pair's finger width, so
  the via from the bottom gate bar to the pfeed track was drawn 6 um above the
  bar. The pair's finger width now has its own name.

Runs: the kit's three KLayout decks on the output of `make
layout-tobquad_bias`, with the options signoff's drc check uses (the DRC
items); `signoff run signoff/tobquad_bias.toml --only drc,lvs` (the LVS item);
`signoff run signoff/tobquad_bias.toml` afterwards (SIGNOFF PASS).

## Wider fingers and the buffer tail row

To shorten the whole-circuit transient, the bias schematic moved to fewer,
wider fingers (XFC 2 x 100u, the PMOS pair 2 + 8 x 40u, XDB 18 x 40u,
XBDIODE 4 x 19.5u).
XFC's 100 um fingers no longer fit in the west half, so they now run
east-west in a band along the north edge, with XBDIODE and XBDEG in the
corner east of it. XDC is turned a quarter beside the drivers. The cell grew
from 116.4 x 62.4 um to 116.4 x 66.8 um, and the ring and gate bar sharing
described above is gone. DRC and LVS passed on the first build, and
`signoff extract signoff/tobquad_bias.toml tobquad_bias` writes 78
instances.

The bias row then missed its limit, reading 1.884 mA at tt against at least
1.9 mA. The schematic gives the same figure (`signoff sim
signoff/tobquad_bias.toml bias --corner tt --schematic`) as the extracted
cell (`signoff run signoff/tobquad_bias.toml`), so the layout is not the
cause.

The cause is the PMOS pair's finger width. In the kit's model a
diode-connected 80u/2u sg13_lv_pmos at 100 uA, as XPDIODE runs, needs Vsg =
0.605 V with 20 um fingers and 0.734 V with 40 um fingers. The finger count
does not matter at equal finger width. pfeed, which is the sink's drain,
falls from 0.594 V to 0.468 V, well below the core diode's 0.548 V, so XSINK
passes less than iref and the buffer tails follow. The table shows operating
points of the bias deck that signoff wrote for tt, run in ngspice with the
sizes substituted:

| XPDIODE + XPMIRROR | XBDIODE | pfeed | Buffer tail |
|---|---|---|---|
| 2 + 8 x 40u | 4 x 19.5u | 0.468 V | 1.884 mA |
| 4 + 16 x 20u | 4 x 19.5u | 0.594 V | 1.933 mA |
| 4 + 16 x 20u | 4 x 20u | 0.594 V | 1.904 mA |
| 2 + 8 x 40u | 4 x 20u | 0.468 V | 1.856 mA |

The fix is in the schematic, which has the pair back at 20 um fingers
(XPDIODE 80u/2u in four, XPMIRROR 320u/2u in sixteen), and the layout now
follows it. Twenty 20 um fingers do not fit the pair's column in one row, so
they are drawn in two rows of ten, each MMDMM, on one shared ring line in one
NWell. The diode has the middle drain strip of each row, which serves two
fingers, so both devices' centroids lie on the pair's centre.

- The inner gate bars of the two rows are joined on metal2 over the shared
  ring, and each diode strip runs on metal2 into its row's inner bar. The
  pfeed link from the sink lands on the south row's diode strip.
- The vdd track lies over the inner ends of both rows and takes the sources
  of each. The south row has its own nb_buf track, which meets the north
  row's through the metal4 riser to XBDIODE.
- The two rows are 1.18 um taller than the single row, so the band, XBDIODE,
  XBDEG and the north edge moved up by 1.2 um. The cell is now 116.4 x 68.0
  um, and every port keeps its place on its edge.

DRC, LVS and extraction passed on the first build, and the row is met at the
schematic's figure:

| Run | Result |
|---|---|
| `signoff run signoff/tobquad_bias.toml` | SIGNOFF PASS |
| Bias row at tt, extracted cell (same run) | 1.933 mA |
| `signoff extract signoff/tobquad_bias.toml tobquad_bias` | 88 instances |

The ten instances over the earlier 78 are the pair's extra fingers.
