# Symbolic cell language

You describe a cell as objects on the virtual grid of the row template. Every object sits on a grid point and moves off it only by arithmetic on names from the rule table (`tech/sky130A.rules`), the row template (`tech/row7t.template`) and the device sizes of the cell's schematic. A new rule table or row template therefore regenerates every cell without a change to its source. The method follows the symbolic layout tool of Taki and Kitamura, "Low Power Arithmetic Units in the Plastic Hard Macro Technology", section 4.

`folsa gen` compiles `cells/CELL.sym` with its schematic `cells/CELL.cdl` into one geometry in integer nanometres, and writes the GDS, the Magic .mag and the LEF from it.

## The grid

| axis | step | origin | pins |
|---|---|---|---|
| x | half a site (0.23 um) | the cell's left side | odd indices, the x tracks at 0.23 + 0.46 k um |
| y | half a track (0.17 um) | an anchor | odd indices, the five y tracks from 0.51 to 1.87 um |

A y coordinate counts from one of three anchors, so that a cell keeps its shape on a row of another height.

| anchor | where |
|---|---|
| `bot` | the VGND edge, y = 0 |
| `well` | the nwell and implant edge of the template |
| `top` | the VPWR edge, the row height |

A coordinate with no anchor counts from `bot` on y and from the left side on x (`left`; `right` is the cell's right side). Draw pull-downs from `bot` and pull-ups from `top`: on the 2.72 um row of `tech/row8t.template` the pull-ups then move up with the top rail and the pull-downs stay.

## Coordinates and expressions

A coordinate is an anchor or a grid index, or both, followed by offsets:

```
3                                   x index 3, 0.69 um
bot + poly.space/2 + poly.endcap    an offset from the bottom rail
top - 2 - licon.w/2                 index 2 below the top rail, less half a contact
left + npc.space/2 + npc.enc_licon  an offset from the left side
```

An offset is built from rule names, template names, local names, `W(DEVICE)` and `L(DEVICE)` of the schematic, `max(a, b)`, `min(a, b)`, `span(area, width)`, parentheses, `+`, `-`, an integer multiplier (`2*licon.w`) and halving (`/2`). `span(li.area, li.w)` is the least length on the manufacturing grid at which a piece `li.w` wide reaches `li.area` (330 nm here). A number written as an offset, such as `+ 50`, is refused, because the same number would be wrong under another rule table. Halving is exact until the coordinate is placed; a coordinate that is off the 5 nm manufacturing grid is an error, never a rounding.

## Statements

One statement a line; `#` starts a comment.

| statement | draws |
|---|---|
| `cell NAME` | names the cell; it must equal the file's name |
| `let NAME = EXPR` | a local name for an offset that several objects share, such as a gate's contact column; usable in every later line |
| `schematic FILE` | the CDL beside the source (default `NAME.cdl`) |
| `sites N` | the width in sites |
| `port NAME input\|output\|inout` | a signal port; VPWR, VGND, VPB and VNB are implied |
| `diff n\|p (x, y) (x, y)` | a transistor diffusion rectangle |
| `tap n\|p (x, y) (x, y)` | a well or substrate tap rectangle |
| `gate DEVICE (x, y)` | the gate of a schematic device: poly L(DEVICE) wide, centred on x, over a channel from y to y + W(DEVICE), with `poly.endcap` beyond both ends |
| `contact diff\|tap\|poly\|mcon (x, y) [v\|h]` | a cut centred on the point with its landing: li1 (licon), poly pad and li1 (poly), li1 and met1 pad (mcon). The end enclosures run along `v` (the default) or `h` |
| `wire poly\|li1\|met1 [width EXPR] (x, y) (x, y) ...` | a path of x and y segments, the layer's least width by default, with square ends |
| `rect poly\|li1\|met1 (x, y) (x, y)` | a rectangle |
| `pin PORT (x, y)` | the port's label on li1; the point must be a track crossing, with a square of li1 width under it |

`cell`, `schematic` and `sites` may each be given once.

A gate whose half-length is off the grid, such as L = 0.175 um, puts the odd 5 nm step on its right. A contact cut of an odd number of grid steps does the same on its right and top.

A local name can't reuse a rule, template, anchor or function name, nor an earlier local name:

```
let base = poly.space/2 + poly.endcap
let source = L(MN1)/2 + licon.gate_space + licon.w/2
contact diff (3 - source, bot + base + W(MN1)/2)
```

## Drawing for another rule table

A cell regenerates under a changed table only if its source says where every object may give way. These habits keep a cell clean when one rule grows, and `widened_RULE` in ctest checks them (see Building and testing in the README):

- Place an object from one grid point and name each rule once. A pad in a break is placed from one of the two blocks beside it, never by spacings chained across the break.
- Let one rule move an object along one axis only. A contact placed below a track by li.space must not also stand in a block that li.space moves sideways, because the test counts such a corner as a wrong move.
- Stand each block of a wide cell on grid columns of its own, with more room in every break than its pads need. A shift such as `max(9*grid.x, xm_at + xb) - 9*grid.x` is zero with the table and grows only when a wider table needs it.
- Keep an object near the cell's side a grid step and a width from the side (`1 - li.w/2`), not half a spacing from it, so that the neighbour's half spacing is not the only margin.
- Where a diffusion must give way to a contact, draw its edge from both, for example `top - min(edge + W(MP1), height - row - licon.w/2 - licon.poly_pdiff_space)`. With the table the schematic's W is met. A table that leaves less room makes the compiler name the device that falls short, not a DRC error.

Half a spacing to the row's edges (`poly.space/2` above and below every gate, `diff.space/2` and `npc.space/2` at the sides) moves by half the widening, which the widened-rule test counts as a wrong move.

## What the compiler adds

Every cell gets the parts of the row from the template: the met1 rails over li1 rails with an mcon at every site, the nwell from the well edge to past the top rail, the implants, the high-Vt implant over the pull-ups, NPC around poly contacts (grown by `npc.enc_licon`, with gaps under `npc.space` merged), `areaid.sc` and the boundary. A logic cell's implants fill a band below the well edge (nsdm) and one above it (psdm), and reach `overhang` past the row's edges, as do the nwell and the high-Vt implant. A tap cell reverses the implants, stops them `overhang` short of the row's edges and moves their edge one implant spacing above the well edge. Cells of neighbouring rows then never meet at an implant corner, whatever their order.

## What the compiler refuses

Each error names the file, the line and the reason, and `folsa gen` exits 1.

| fault | example message |
|---|---|
| a number as an offset | `literal offset 50: an offset is written with rule, template or device names` |
| a coordinate off the 5 nm grid | `coordinate 237.5 nm is off the 5 nm grid` |
| an unknown rule or template name | `unknown rule or template name 'licon.gate_gap'` |
| a device missing from the schematic | `device MN9 is not in the schematic` |
| a line that can't be read | `a coordinate starts with a grid index or an anchor` |
| a local name that is taken | `the name 'poly.space' is taken` |
| a diffusion that is not W across its gate | `the n diffusion under gate MN1 is not exactly W(MN1) = 520 nm across it` |
| a diffusion that gives way and leaves a gate short of its W | `gate MP1 falls short: the p diffusion under it is 795 nm across, not W(MP1) = 800 nm` |
| a second `cell`, `schematic` or `sites` statement | `a second 'sites' statement` |
| a size with no device model | `the narrow nfet model has no bin for this length (L must be 0.175 um or less)` |
| a diffusion too near its implant edge or the cell side | `ndiff must stay sdm.enc_diff inside its implant band and the cell's sides` |
| a pin off the tracks or off li1 | `pin A is not on a track crossing` |
| a drawn shape, or a poly contact's NPC, past an edge of the cell (only the row's rails, well and implants reach past it) | `licon at x = 3115 to 3285 nm, y = 1915 to 2085 nm reaches past the right edge of cell folsa_inv_1 at x = 1380 nm` |
| a diffusion or tap contact whose cut is not wholly over diffusion | `contact diff of cell folsa_dfbbp_tg_1: its licon at x = 9805 to 9975 nm, y = 1865 to 2035 nm is not wholly over diffusion` |

The device models bound the schematic's sizes. A pull-up is `sky130_fd_pr__pfet_01v8_hvt`, at least 0.42 um wide. A pull-down is `sky130_fd_pr__nfet_01v8`, at least 0.42 um wide, or `sky130_fd_pr__special_nfet_01v8` from 0.36 um up to under 0.42 um wide with L of 0.175 um or less, because that model has no bin at 0.18 um or longer.
