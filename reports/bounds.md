# Area-optimal site counts

The least number of sites any layout of a cell can take when its devices
stand in one row of gate columns, each column one nfet under one pfet, on
a common poly line or, for a transmission gate, on two poly lines cut
apart between the diffusions (a split column). `tclsh flow/study/bound.tcl CELL` derives it from the
cell's hand-written CDL and the template's front-end rules; `make study`
prints it beside each variant, and each variant over it is a miss on
UNMET.md.

## The reasoning

1. **Gate columns.** One column per nfet. The CDL must hold as many pfets,
   since each column holds one of each.
2. **Diffusion strips.** Each strip is one unbroken diffusion, so the nfets
   of a strip follow an Euler trail of the nfet source/drain graph (nodes
   are nets, each device an edge), and the pfets one of the pfet graph. A
   connected part of a graph with k nodes of odd degree needs max(1, k/2)
   trails. No ordering does with fewer strips. A break in either network's
   diffusion parts the row, so the row has the larger of the two counts.
   Each break between two strips costs the diffusion spacing.
3. **Contacts between gates.** A node inside a strip needs a contact unless
   it is an internal series node. Such a node has degree 2, is not a port
   and is no device's gate. There two gates may stand at poly spacing; every
   other node between two gates takes a contact at
   `2 x licon_gate_spacing + licon_width`. A column holds an nfet and a
   pfet, so only positions where both networks have such nodes may go
   uncontacted. The bound counts the smaller of the two networks' numbers.
4. **Strip ends and cell edges.** Each strip end is a contact: it reaches
   `licon_gate_spacing + licon_width + diff_licon_enclosure` past its gate.
   Each side edge keeps half the diffusion spacing, so that any two cells
   abut.
5. **Pins.** Each signal pin covers one li1 track crossing. A column of
   x tracks holds one crossing for each y track between the rails (7), so
   pins bind only when a cell has more than 7 per column of sites.

Width = columns x poly_width + contacted x (2 licon_gate_spacing +
licon_width) + uncontacted x poly_spacing + 2 strips x end + (strips - 1 +
1) x diff_spacing. The bound is that width over the site width, rounded up.

**Split columns.** A transmission gate's nfet and pfet take complementary
selects, so they cannot share a poly line; in a split column the poly is
cut in the gap between the diffusions and each device has its own poly
contact. The reasoning above holds for such columns unchanged: no step
uses the gate nets of a column's two devices. Step 1 counts devices, one
of each type a column, and a split column is as wide as a common one (the
cut and the second poly contact take height in the gap, not width; the
bound leaves out poly contacts in either kind of column). Steps 2 and 3
read each network's source/drain graph alone, so they hold for any
pairing of nfets with pfets, which split columns leave free. The bound is
therefore a lower bound for a cell of common and split columns alike.

The rule values are the template's (`poly_width` 0.15 poly.1a,
`poly_spacing` 0.21 poly.2, `licon_width` 0.17 licon.1,
`licon_gate_spacing` 0.05 licon.11 at a standard-cell gate,
`diff_licon_enclosure` 0.04 licon.5a, `diff_spacing` 0.27 difftap.3). They
are the values of the kit's design rules as Magic's drc(full) style holds
them.

## imsac__fa_mirror_1: 15 sites

Output of `tclsh flow/study/bound.tcl fa_mirror_1`:

```
imsac__fa_mirror_1: 14 gate columns, 2 diffusion strips (nfet 2, pfet 2)
  series nodes that need no contact: nfet {nc1 ns1 ns2}, pfet {pc1 ps1 ps2}: 3
  contacted nodes between gates: 9 (14 gates - 2 strips - 3)
  width 6.740 um = 14 x 0.15 gates + 9 x 0.27 contacts + 3 x 0.21 spaces + 4 x 0.260 strip ends + 1 breaks and 2 half edges x 0.27
  pins: 5 signal pins, 7 li1 y tracks between the rails: 1 x track(s)
bound imsac__fa_mirror_1 15
```

- The nfet graph is one connected part with four odd nodes:
  - VGND, degree 9;
  - nc2, degree 3;
  - COUT and SUM, degree 1 each.

  So the nfets need two strips and one break.
- cbar and sbar have degree 2, but each is a gate (of the sum stage's cbar
  nfet and of the inverters), so they take contacts.
- The width is 6.74 um, 14.04 sites, so the bound is **15 sites**. The
  pins do not bind: 5 pins, one column of tracks.

### The variants against it

Both variants take 16 sites, 1 over the bound (`make study`). They were
drawn by the generator of issue 14 (flow/magic/strip.tcl): source/drain
contacts at licon.11's 0.05 from the gate, strip ends 0.26 past the gate
(licon.5a past the end contact), the carry stage and both output
inverters in wide columns (0.64/0.96 um; the output stage drives as
imsac__inv_1 does, the carry stage at the pick of reports/sizing.md). The
placement (`strip::place` and `strip::extent`, read with the layouts'
start and gaps) gives, against the bound's 6.74 um:

| cause | kind | v1 um | v2 um |
| --- | --- | ---: | ---: |
| cbar and sbar each need an li1 line from the nfet to the pfet contact; the generator runs it straight between the stubs of the two gates beside it, li.3 (0.17) from each, which widens each column by 0.26. A riser that jogs round the stubs needs the two neighbours' stubs in opposite halves of the gap; cbar's neighbours are CIN and A, sbar's A and cbar, so CIN and cbar would both take the gap's upper met1 track over the same columns | generator | 0.52 | 0.52 |
| the three series nodes nc1, ns1, ns2 are drawn contacted, at 0.42 between gates, not at poly spacing (0.36): a gate's poly pad (0.27 wide, licon.1 and licon.8) on its own column stands 0.15 from the next gate 0.36 away, under poly.2 (0.21), so the pads would have to stand on bent columns, which the generator does not draw | generator | 0.18 | 0.18 |
| the SUM inverter's wide devices stand next to the narrow A gate of the sum stage: their diffusion must reach 0.25 past their own gate (poly.7) and keep 0.075 from A's poly (poly.4), 0.065 more than a shared contact gives | rule (poly.4, poly.7) | 0.065 | 0.065 |
| the output line of an end node runs just outside its contact, li.3 from the inverter's stub, 0.08 past the diffusion; with li.3's half at the cell edge it takes 0.04 more than diff.3's half (v1: SUM at the right edge; v2: SUM at the left edge) | rule (li.3) | 0.04 | 0.04 |
| the break 0.105 over its least, so that COUT's and SUM's pins cover li1 tracks (the template's pin rule) | rule (pins on tracks) | 0.105 | 0 |
| left unused at the right edge | - | 0.03 | 0.135 |
| total over 6.74 um (the cell's 7.68 um) | | 0.94 | 0.94 |

The rules alone hold 0.21 um (v1) and 0.105 um (v2) over the bound's
6.74 um: 6.95 and 6.845 um, both within 15 sites (7.20 um). What holds
each variant at 16 sites is the generator (0.70 um): its straight li1
risers and its contacts on series nodes. Both misses stay on UNMET.md as
generator limits.

## imsac__ha_1: 10 sites

Output of `tclsh flow/study/bound.tcl ha_1`:

```
imsac__ha_1: 7 gate columns, 3 diffusion strips (nfet 3, pfet 1)
  series nodes that need no contact: nfet {n1}, pfet {p1}: 1
  contacted nodes between gates: 3 (7 gates - 3 strips - 1)
  width 4.440 um = 7 x 0.15 gates + 3 x 0.27 contacts + 1 x 0.21 spaces + 6 x 0.260 strip ends + 2 breaks and 2 half edges x 0.27
  pins: 4 signal pins, 7 li1 y tracks between the rails: 1 x track(s)
bound imsac__ha_1 10
```

- The nfet graph is one connected part with six odd nodes:
  - VGND, degree 5;
  - n2 (the OAI21's inner node), degree 3;
  - nab, COUT, xn and SUM, degree 1 each.

  So the nfets need three strips and two breaks. The pfet graph (two odd
  nodes, COUT and SUM) would do with one.
- n1 (nfet) and p1 (pfet) are series nodes; only one position may go
  uncontacted, since each column holds an nfet and a pfet.
- nab and xn have degree 1 in the nfet graph but are gates, so they take
  contacts at their strips' ends.
- The width is 4.44 um, 9.25 sites, so the bound is **10 sites**. The pins
  do not bind: 4 pins, one column of tracks.

### The variants against it

Both variants take 10 sites, the bound (`make study`), in three strips,
the bound's count, with every device in a wide column (0.64/0.96 um: the
output inverters at imsac__inv_1's widths, the NAND2 and the OAI21 at
the pick of reports/sizing.md). Against the bound's 4.44 um the
placement gives 4.58 um of strips and edges (v1: diffusion 0.33 to 4.56,
li1 to 4.65 um; v2: diffusion 0.175 to 4.405 um, li1 0.085 to 4.495 um)
in the cell's 4.80 um: n1 and p1 stand in columns whose other side needs
a contact (VPWR, VGND), so no column goes uncontacted (0.06), and each
end node's output line runs 0.08 past its diffusion (li.3 from the
gate's stub). Both breaks stand at their least (0.52 between contact
centres: diff.3 between the diffusion ends). v1 starts 0.155 further
right than it must, so that A's stub and COUT's and SUM's pins cover li1
tracks.

## imsac__fa_tg_1: 15 sites

Output of `tclsh flow/study/bound.tcl fa_tg_1`:

```
imsac__fa_tg_1: 12 gate columns, 4 diffusion strips (nfet 4, pfet 4)
  series nodes that need no contact: nfet {}, pfet {}: 0
  contacted nodes between gates: 8 (12 gates - 4 strips - 0)
  width 7.120 um = 12 x 0.15 gates + 8 x 0.27 contacts + 0 x 0.21 spaces + 8 x 0.260 strip ends + 3 breaks and 2 half edges x 0.27
  pins: 5 signal pins, 7 li1 y tracks between the rails: 1 x track(s)
bound imsac__fa_tg_1 15
```

- 24 devices, 12 nfets and 12 pfets: 12 columns. Six are the inverters'
  (abar, bbar, cbar, pbar, COUT, SUM), six are the transmission gates'
  (TG1 to TG6), split columns in both variants.
- The nfet graph is one connected part with eight odd nodes:
  - VGND, degree 6;
  - abar and cbar, degree 3 each (an inverter output and two
    transmission gates);
  - A, CIN, bbar, pbar, COUT and SUM, degree 1 each.

  So the nfets need four strips and three breaks. The pfet graph is the
  same graph with VPWR for VGND (each transmission gate's pfet joins the
  nets its nfet joins), so it needs four as well. Four trails do exist,
  for example SUM-VGND-pbar, COUT-VGND-bbar, A-p-abar-VGND-cbar-sumb-CIN
  and abar-coutb-cbar.
- No node goes uncontacted. p, sumb and coutb have degree 2, but each is
  a gate (of the pbar inverter and of TG3 to TG6, of the SUM inverter, of
  the COUT inverter). Every other node of degree 2 or more is VGND, abar
  or cbar.
- The width is 7.12 um, 14.83 sites, so the bound is **15 sites**. The
  pins do not bind: 5 pins, one column of tracks.

### The variants against it

Both variants take 20 sites, 5 over the bound (`make study`). They have
the same strips and device order (cells/fa_tg_1/strips.tcl), and differ
only in how the selects are wired in the gap. The generator of issue 14
draws them with contacts at licon.11 and strip ends at licon.5a, and the
SUM and COUT inverters in wide columns (0.64/0.96 um; reports/sizing.md
keeps the inner stages at 0.42/0.63). The placement puts the diffusion
from x = 0.175 to 9.335 um and li1 to 9.425 um in the 9.60 um cell.
Against the bound's 7.12 um:

| cause | kind | um |
| --- | --- | ---: |
| five strips, not four: the six transmission gates stand in one strip, the one path through all six (CIN -TG3- sumb -TG4- cbar -TG5- coutb -TG6- abar -TG2- p -TG1- A), so that each of their nodes stands on one column on both sides; the inverters take the other four strips. The fifth strip replaces a contacted node (0.27) by two strip ends and a break (2 x 0.26 + 0.27) | generator (the strips' order) | 0.52 |
| the five inner nodes of the transmission-gate strip (sumb, cbar, coutb, abar, p) each carry an li1 line from the nfet to the pfet contact between two split columns' stubs: each column is widened by 0.26 (li.3 from both stubs), p's by 0.46 (so that p's mcon keeps m1.2 from TG1's B mcon on the 2.03 line). A split column has a stub in each half of the gap, so no riser jogs round them | generator | 1.50 |
| the SUM and COUT inverters' wide devices stand next to a narrow gate (p, B): poly.4 from its poly with poly.7 past their own | rule (poly.4, poly.7) | 0.13 |
| two breaks (pbar to cbar, abar to bbar) stand 0.08 over their least, so that the two end nodes' li1 lines facing each other keep li.3 | rule (li.3) | 0.16 |
| the end nodes' output lines at the two edges (SUM, COUT) reach 0.08 past the diffusion: 0.04 each over diff.3's half | rule (li.3) | 0.08 |
| left unused at the right edge | - | 0.09 |
| total over 7.12 um (the cell's 9.60 um) | | 2.48 |

The rules alone hold 0.37 um over the bound: 7.49 um, 16 sites. What
holds the variants at 20 is the generator: the fifth strip and the li1
risers (2.02 um). Both misses stay on UNMET.md.
