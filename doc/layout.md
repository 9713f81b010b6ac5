# Layout generator

Every cell is drawn by our own klayout.db code from three files in cells/CELL/. floorplan.toml holds the topology: the matched groups, their unit counts, the rings around each group and the order in which the nets are routed, with each size named by a symbol. template.spice is a plain subcircuit of the cell whose sizes are `.param` symbols with defaults, so it simulates as it stands. sizes.toml gives the values of those symbols, chosen by hand calculation until the sizer writes them. `ellnoisesizer gds CELL` writes build/gds/CELL.gds and build/gds/CELL.placement.json, and `ellnoisesizer netlist CELL` writes the sized netlist from the same placement, so the two cannot disagree on a unit, a dummy or a size. Both commands check the whole floorplan first and refuse any fault with one `ellnoisesizer:` line that names the file, the key and the value; a refused or failed run leaves no output of that cell behind, and `ellnoisesizer netlist` writes to build/netlists unless told otherwise. Layer numbers are read at run time from the kit's KLayout layer properties (sky130A.lyp), and coordinates are integer nm on the 5 nm grid.

## Floorplan

| key | meaning |
| --- | --- |
| cell, kit | cell name (letters, digits and _) and process kit (sky130 only) |
| ports | port order of the subcircuit, for example `["vdd", "vss", "syn_in", "syn_out"]`; each a plain name, listed once |
| route_order | nets in the order the router takes them; every net with more than one pin must be listed |
| track_pitch | routing pitch in um (0.46); at least 0.43 um, the met1 via pad plus the met1 spacing, and at most 2 um |
| pin_layer | met2 (default) or met3 for the signal ports |
| group.device | nfet_01v8, pfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt |
| group.width, group.length | the symbols of sizes.toml that give the size of one unit in um |
| group.rows | 1, or 2 for ABBA over BAAB |
| group.tier | 1 (default) for the lower line of groups, 2 for the line above the routing channel; refused in a cell drawn in regions |
| group.source, group.bulk, group.dummy | the shared source net, the body net, and the net that ties every dummy's gate and outer strip |
| group.dummies | true (default) for end dummies on every row, false for a group of one device drawn without them, which then takes no dummy net and may have an odd unit count, one included; refused on a group of two devices, and when it is not true or false |
| group.devices.NAME | gate and drain nets and the unit count of each device (one or two devices per group, at most 64 units each) |
| resistor.name, resistor.device | a resistor's name and its kind (res_xhigh_po_0p35) |
| resistor.length, resistor.segments | the symbol of sizes.toml that gives one segment's body length in um (2 um to 100 um), and the number of segments in series (1 to 64, the same bound as the units of one device) |
| resistor.ends, resistor.bulk, resistor.tier, resistor.ring | the nets at the two ends of the chain, the substrate net, the tier, and its one p ring on the bulk |
| resistor.split | segment counts of the parts the resistor is drawn in, in series from its first end (for example `[4, 4]`); only in a cell drawn in regions |
| group.ring | rings from the inside out: an n ring (n+ tap in its own n-well) inside a p ring around pfets, a p ring (p+ tap in the substrate) alone around nfets; the innermost ring carries the group's bulk net |
| ground, supply | the rails (vss and vdd unless given); every p ring, outer rings included, is on ground and every n ring on supply |
| regions.width | present as `[regions]`, the cell is drawn in two regions (below); width is the packing width in um (0 to 500), chosen by the packer when left out |
| regions.packer | "rows" (default) packs each region in rows by height, "grid" packs block by block on the track grid (below) |
| parts | instances of the cell's template, such as `["xsyn", "xcmp", "xbias"]`, whose cells' groups, resistors and capacitors are drawn in this cell (Parts, below) |
| split | a table that splits a part's resistor for this cell, for example `xbias_r = [24, 15]`; only with parts |
| capacitor.name, capacitor.device | a MIM capacitor's name and its kind (cap_mim_m3_1) |
| capacitor.width, capacitor.length | the symbols of sizes.toml that give the capm's sides in um (2 um to 30 um, the kit generator's range) |
| capacitor.ends, capacitor.over | the top plate's net and the bottom plate's net, and the resistor that the capacitor stands over; without over, the capacitor is a block of its own, only in a cell drawn in regions |
| capacitor.well | true for a capacitor of its own that stands in the n-well region among the pfet groups (default false) |

template.spice is read as SPICE reads it. A line that starts with `+` continues the line before, and symbols are compared without case. Every `.param` symbol is given once, every size in sizes.toml is a `.param` of the template, and every symbol that an instance uses inside braces (`w={w_b}` or `l={2*l_n}`) must be given by sizes.toml, so the template always simulates the sizes that are drawn. Every input file must be UTF-8. A layer that the kit's layer properties give twice with different numbers is refused with both pairs. A bare name such as boundary, to which the kit's own file gives four numbers, is refused only when a layer is looked up by it.

Any other key is refused by name. SPICE reads names without case, so two nets, two groups or resistors, or two instances whose names differ only in case (`syn_in` and `SYN_IN`, device letters `A` and `a`) are refused, as is an instance name that two groups reach in different ways (`A` with 12 units and `A1` both give `mirror_A11`). A resistor named `r` takes the inner nets `r_1`, `r_2` and so on between its segments, and a floorplan net with one of those names is refused, because the netlist would join it to the middle of the resistor while the drawing keeps it apart. Sizes must lie inside the device catalogue of src/ellnoisesizer/kit.py (W 0.42 um to 100 um, L 0.35 um to 20 um, and L at most 18.5 um below W 0.5 um, where ngspice stops at ss with "Pclm is not positive"). W and L are drawn about their centre lines, so both must be whole multiples of 10 nm; 0.355 um, for example, is refused by name.

## Placement

A group of two devices is placed ABBA with a dummy at each end, so a 2 + 2 group becomes D A B B A D. Unit counts must be even and equal. A group of one device is a plain row of fingers between dummies (D M M D). The strips between gates alternate between source and drain: the even strips carry the shared source (the two outer ones belong to the dummies and carry the dummy net), and each odd strip is the drain that the two units beside it share. The ABBA order always puts two units of one device on either side of an odd strip. An end dummy therefore shares its drain with a signal unit, so it is a real device in LVS and is listed in the netlist.

A group of one device that matches nothing in the cell can leave its dummies out with `dummies = false`. Its row is then M M M M, and its outer strips carry the group's source like the other even strips. Such a row may hold an odd number of units, so a single transistor is a group of one unit (strips S and D). A matched pair always keeps its dummies.

With two rows the second row is the mirror image of the first (D A B B A D over D B A A B D), so the centroids of A and B coincide in x and in y. Each device then needs a multiple of four units. Every unit carries its own drawn W and L in the placement, and both the netlist and the drawing take them from there.

## Drawing

A row of gates sits over one diffusion. Each strip is contacted over its full width and dropped on li1 to a met1 pad under the row, and each gate is contacted on a poly head above the row (licon in npc, li1, mcon, met1). The gate pitch is rounded up to a whole number of tracks so that every pad falls on the track grid. A gate too short to take its contact anywhere along it gets an even number of tracks, which puts its centre on a track. The implant (psdm or nsdm) and, for the LVT devices, the lvtn marker cover the row.

A second row is the first row drawn through a mirror about a horizontal line, with its pads two tracks below the first row's pads and its gate contacts at the bottom. One track apart, the two rows of li1 pads would break the li1 spacing, so the track between them is left to the router. In a row whose gates differ in width (which only a fault produces), each gate's diffusion runs from the middle of one strip to the middle of the next, and a strip is contacted over the narrower of its two gates.

Guard rings are closed loops of tap with licons, li1 and met1 on all four sides. They are also the only substrate and well taps. An n ring lies in an n-well that also covers the group, and a p ring surrounds it at the well spacing.

The via stack goes from li1 through mcon, met1, via and met2 to via2 and met3. Each landing pad is drawn large enough for the enclosure, width and area rules, with the longer enclosure along the wire.

A resistor is drawn as straight vertical segments of res_xhigh_po_0p35 at 0.83 um, the body width plus the 0.48 um that poly.9 asks between a poly resistor and other poly. The heads (poly 0.35 um wide, li1 and met1 0.35 um wide) and the met1 joins fit at that pitch with 0.48 um between neighbours, so poly.9 sets the pitch. Only the first segment stands on a track. The last one is joined by a short met1 tab to the node nearest its free head, which is its pin. A split resistor is drawn as one array a part, each packed as a block of its own, and the router joins the parts first, on the resistor's inner nets (r_4 between parts of four), which carry no label so that the layout check follows the chain through them. The netlist is the same as for one array. Each segment is poly 0.35 um wide with poly.res over its body. At each end a head of poly holds a licon of 0.19 um x 2.0 um under li1, five mcons and a met1 pad. The urpm marker, 1.27 um wide around a single segment, covers the whole array and its heads, with psdm and npc around it. Neighbouring segments are joined in series by met1 links at their tops and bottoms in turn, so the two free heads are the ends that the router reaches. The sized netlist lists every segment as its own instance (res_xhigh_po_0p35 with its l), with the inner nets named after the resistor.

## Regions

A cell with a `[regions]` table is drawn in two regions instead of giving each group its own rings. Every pfet group stands in one n-well with one n+ ring on the supply, and every nfet group and resistor stands below it inside one p+ ring on ground, which also closes around the n ring. The group tables keep their ring lists, which now name the shared rings around the group from the inside out: n (vdd) and p (vss) for a pfet group, p (vss) for the rest.

Inside a region the blocks are packed in rows by height (src/ellnoisesizer/layout/packing.py). Each block is first drawn alone to find its routing area, the box a ring could close around. The blocks are then sorted tallest first and each goes into the first row that has room for it within the packing width, so a row holds blocks of about one height. A block wider than the width gets a row of its own. Rows stand one above the other with a routing channel between them, nfet rows from the bottom and then the pfet rows inside the n ring. Every group is drawn whole, so it keeps its ABBA order, its end dummies and its centroid. When no width is given, the packer tries widths a track at a time upward from the widest block and in 64 even steps up to one row, and keeps the one that gives the smallest outline (the squarer, then the narrower, on a tie).

Every channel starts at one track. When the router cannot finish a net, the channels above and below each row that holds a pin of that net get one more track and the cell is drawn again, at most 12 times. The last channel runs under the top side of the outermost ring of the region, and each signal port comes down to it on a met2 stub drawn before routing, because a net routed earlier could otherwise take the one met2 track below the pin.

Magic checks latch-up as LU.2 and LU.3: every diffusion must lie within 15 um of a tap contact. A region wider than 28 um is not tapped enough by its ring's sides, so a tap strip (a bar of tap with licons, li1 and met1, on the region's rail) is drawn across the region below any row whose top would lie more than 14 um above the last tap. The bar stops 0.4 um short of the ring at both ends, so the ring stays a closed loop with one hole, and its implant runs on into the ring's implant to avoid an implant gap narrower than 0.38 um. Each bar is routed to its rail like a ring. The bias needs one p+ bar and the comparator none. The n region is tapped by both the bottom and the top side of its ring, so it gets bars only when those two lie more than 28 um apart.

### Packing on the grid

Rows by height leave much of a row empty when one block is far taller than the rest, as the neuron's membrane capacitor is (about 23 um against 2 um to 7 um for most groups). With `packer = "grid"` each region is packed block by block instead. The blocks are taken tallest first, and each goes to the lowest, then leftmost, place on the track grid where its routing area, rounded out to whole tracks, keeps a number of free tracks to every block already placed, holes under other blocks included. That number starts at zero, and every net that the router cannot finish adds one track to it before the cell is drawn again. The nfet region is one row of the plan and the n region another, so the two channels are the tracks under the n ring and under the outer ring's top side.

The nfet region then holds one band from the outer ring's bottom side to a p+ bar under the n ring (the roof), and both tap it. A block with diffusion must end within twice the latch-up reach of the lower tap, less the clearance to the roof, so that each of its points lies within 14 um of one of them. Resistors and capacitors have no diffusion and are not limited. Blocks that do not fit start a new band over a bar. After packing, every block with diffusion is checked against the taps above and below it, because a block without diffusion taller than a band could push the roof out of reach, and a block out of reach stops the build with its name.

A capacitor of its own (a capacitor table without `over`) is a block like a group. With `well = true` it stands among the pfet groups in the n-well, clear of the well's edge, which capm.10 allows. The membrane capacitor needs capm.11's 1.34 um between its capm and any other met3 only where other met3 can come near it. In a cell packed on the grid with its pins on met2, a capacitor that is the only one in its region keeps just its bottom plate's enclosure and a track around its capm, and transistor groups, which carry no met3, may stand next to it. Every other capacitor keeps the full distance.

### Parts

A cell can be drawn from the groups of other cells. Its floorplan lists `parts`, instances of its own template such as `xbias vdd vss ibias threshold leak_gate timer beta_bias`, and the generator reads each part's floorplan and sizes.toml from cells/CELL. The part's groups, resistors and capacitors are added under the name INSTANCE_NAME (xbias_mirror, xbias_r), its ports take the nets of the instance line, and its other nets become INSTANCE_NET (xbias_nbias), as a flattened netlist names them. Sizes are taken from the part's own sizes.toml, so each size is written once, and the part's rings, rails and routing order are replaced by the cell's own. The cell's route_order names the nets of its parts in that form. A `split` table may split a part's resistor for this cell only, as the neuron splits the bias's resistor under its membrane capacitor.

The sized netlist keeps each part as its instance line and lists the cell's own devices beside it, so LVS flattens the parts' sized netlists against the one flat layout. Each part is therefore drawn with its groups placed exactly as in its own cell, dummies included. A part whose floorplan itself has parts, an instance line with parameters, a part's cell without a floorplan, an instance line with another number of nets than the part's ports, and a part whose rails do not join the cell's rails are refused, each in one line naming the floorplan.

## Routing

The router is a maze router on one track grid over the whole cell, with met1 carrying horizontal runs and met2 vertical runs. Before routing, every drawn met1 shape (pads and ring sides) marks the grid: a node whose metal would overlap a shape belongs to that shape's net, and a node that would only come within spacing of a shape is closed to every net. The nets are routed one by one in route_order, each as a tree from its first pin, and the search stops with the net's name when it finds no path or when that net has used its expansion count limit (400,000 expansions a net). Signal ports are pinned on the grid's top row, over the outer ring of a lone group. The ring nets get their labels on the ring's met1.

In a cell without regions the groups stand side by side, each in its own rings, in one line or in two tiers. A routing channel with one track for each signal net shared between groups runs above a single line, or between the two tiers, and the signal pins sit on a row above everything. Ring nets join through the gaps between the rings and need no channel track. The comparator took 1109.1 um2 in one line and 846.4 um2 in two tiers before it was drawn in regions (477.3 um2).

The build runs in four steps (src/ellnoisesizer/layout/cells.py): place (each block's track column and row, from packing.py), draw (groups in mos.py, resistors in resistor.py, capacitors in mim.py, rings and bars in rings.py), route (the track grid, its blocked nodes and the wires in wiring.py, the search in router.py), and label and record. The drawn GDS of the mirror synapse and the device sampler were compared with KLayout's LayoutDiff before and after the split and are the same.

## MIM capacitor

The capacitor cap_mim_m3_1 is drawn in src/ellnoisesizer/layout/mim.py from its capm box, whose sides are the device's w and l. The met3 bottom plate encloses the capm by 0.14 um (capm.3), a via3 array of 0.2 um cuts at 0.2 um spacing fills the capm to 0.14 um of its edge (capm.4, capm.5), and the met4 top plate covers the cuts by 0.065 um and stays inside the capm. The numbers come from the kit's KLayout decks (sky130A.lydrc and sky130A_mr.drc) and its Magic rules. A capacitor stands centred over a resistor array (the first part of a split resistor), and its capm must cover the array's urpm marker with a track to spare, so that no edge of the capm crosses the array's poly, li1 or met1. The bottom plate is reached through a met3 tab to the left with a via2 at its end at least 0.14 um from the capm (capm.8). The top plate is reached through a met4 tab to the right with a via3 and via2 whose met3 lies at least 1.34 um from the capm, the distance Magic checks for other met3 (capm.11). Each tab ends in a met2 pin for the router. The router never draws met3, and it keeps every met1 wire off the capm's edge by closing the nodes whose metal would cross it, so wires leave the capacitor on met2.

capm.10 of the kit's sky130A.lydrc forbids a capm edge that straddles nwell, diff, tap, poly, li1 or met1. Sign-off runs sky130A_mr.drc, which does not carry that rule, so src/ellnoisesizer/layout/capm.py checks it on the GDS as part of `ellnoisesizer check` on every cell. Each merged shape of the six layers that the capm's edge crosses fails with its layer and place, and so does any met3 under a capm that is not its own bottom plate. A shape wholly inside, wholly outside, only touching the edge or covering the whole capm passes. tests/test_capm.py draws the capacitor over a real array and plants a met1 join across an edge laid in the gap between strips, poly strips across an edge, one straddle on each of the six layers and a met3 wire of another net under the capm, each of which must fail.

The MIM sampler (cells/mim_sampler) holds one 20 um x 20 um capacitor over the first four of eight segments of 10 um, with the other four beside it and joined to them on met2, in one p ring with its ports on met3. `make capacitance` extracts it with `signoff extract` and simulates the capacitance between its plates at tt and 1 kHz (src/ellnoisesizer/capacitance.py), with the top plate driven and the current read in the grounded bottom plate, so the plates' capacitance to the substrate is not counted. It must lie within 5% of the committed fit, area times 1.99953 fF/um2 plus perimeter times 0.15272 fF/um (models/devices/passives.toml), which gives 812.03 fF. The extracted sampler gives 847.04 fF (ratio 1.043) and its sized netlist 812.04 fF. Nearly all of the difference is about 34 fF that Magic reports between the top and bottom plate nets, which is the met4 over met3 overlap of the plates that the kit's model already holds. Magic ranks capm apart from the metal stack and so does not treat it as a shield between met4 and met3. We have not found a way to remove it in the layout, so the extracted figure reads about 4% high.

## Drawing time

The node blocker finds, for each drawn shape, the range of grid nodes whose footprint or spacing halo it overlaps by arithmetic on the track grid, instead of testing every node against every shape. The router's goal estimate, the least Manhattan distance to any goal node, is read from a distance map computed once a search, and the routed tree waits in a sorted list instead of being pushed onto the heap at every search. The drawn GDS and placement records of all five cells are the same as before the change (KLayout's LayoutDiff, and the records compared byte for byte).

`make bench-layout` builds the mirror synapse with 8, 32 and 64 units in each of A and B and prints the CPU time of each whole build (placement, drawing and routing). On two cores of this machine the builds took 0.24 s, 0.90 s and 2.43 s, a ratio of 10.3 from 8 to 64 units where a linear tool would give 8. The code before the change took 0.42 s, 3.84 s and 15.67 s (ratio 37.3) in the same run, and beta_bias now draws in 1.2 s of CPU instead of 8.9 s. What remains above linear is the router, which computes its distance map over the whole grid for every pin it joins.

## Layout check

Extraction and LVS cannot see where a unit sits, so `make check-layout` runs `ellnoisesizer check CELL` on every drawn cell before the sign-off. The check takes only the groups, their devices, unit counts, rows and rings, the resistors and the two rails from the floorplan. Everything else comes from the GDS. Each gate (poly over diffusion) is traced through diffusion, poly, tap, licon, li1 and the metals to the labelled nets of its gate and its two diffusions with KLayout's layout-to-netlist connectivity, and is called A, B or a dummy from those nets alone. Its device is read from the implant over it (psdm or nsdm) and the lvtn marker. Each resistor body (poly under poly.res) is traced the same way to the nets of its two heads, and the bodies are followed in series from the resistor's first end net through the unlabelled inner nets to its second. The generator labels every net with a text on one of its pads, a port with a pin as well, and leaves a resistor's inner nets unlabelled. Gates and bodies are grouped by the innermost closed tap ring around them, and the placement record is never read.

In a cell drawn in regions one closed ring holds many groups, so a ring no longer belongs to one group. Within each ring the gates are split by the connected diffusion they sit on, which is one row of one group, and each row goes to the group whose devices fit most of its gates. Dummies count only when two groups fit a row with the same number of device gates, and a row that two groups still fit alike goes to neither, so the order of the floorplan never decides. One-device groups on the same nets and sizes cannot be told apart in the GDS at all (the bias's two leak groups), and as they have no centroid to prove they are checked as one pool, named after its members, with the sum of their units and all their rows. A group's rings are every closed ring around all its units, inside out, so in spike_comparator the load has n (vdd), p (vss) and the input pair p (vss), in the same outer p ring. The check also fails a group whose rows lie in two rings, naming both places, and a row in a ring that fits no group. It also counts the regions: a cell drawn in regions must hold exactly one closed n ring when it has pfet groups (none otherwise) and exactly one p ring that no other ring encloses.

The check fails the whole cell when the GDS holds no gate and no resistor body, or no gate while the floorplan has transistor groups. It fails, naming the place, when

- a pfet gate lies outside every n-well, an nfet gate inside one, or a gate has no single implant,
- a ring's net is not the rail of its tap (p+ on ground, n+ on supply), for every closed ring including the outer ones, or an n ring lies outside the well or a p ring partly in one,
- a gate lies in no ring, a ring holds units of no group, or a resistor body is in series with no resistor of the floorplan.

A group fails, with the group and the unit named, when

- a unit's nets fit neither device nor a dummy, or its drawn device is not the group's,
- a device has more or fewer units than the floorplan lists,
- any unit, dummies included, differs from the rest of its group in drawn W, L or gate orientation (each gate is one finger, so a unit drawn in two fingers counts as two units),
- the centroids of A and B differ by more than one grid step (5 nm) in x or in y,
- the group has another number of rows than the floorplan, or a row of a group with dummies has no dummy at either end,
- the closed rings around the group, inside out, are not the floorplan's (a gap turns a ring into a strip that encloses nothing).

A resistor fails when no bodies in series join its two end nets, when the chain has another number of segments than the floorplan, when a body differs from the catalogue's width or the floorplan's length, or when its rings are not the floorplan's.

On the mirror synapse and the resistor sampler the check prints

```
pass  mirror_synapse group mirror: 6 units in 1 row, A at (34.040, 1.225) um; B at (34.040, 1.225) um; rings n (vdd), p (vss)
pass  resistor_sampler resistor r: 4 segments in series from a to b, W = 0.35 um, L = 10 um; rings p (vss)
```

and on a copy in which the half-width fault has drawn input device A of the comparator at W = 1 um, it prints, among others,

```
FAIL  spike_comparator group input: equal units: A1 at (2.99, 5.075) um is drawn W = 1 um, L = 1 um, vertical gate, where the group's units are W = 2 um, L = 1 um, vertical gate
```

The centroids of that copy still agree, because ABBA over BAAB keeps them together whatever the width, so the equal-unit rule is what catches it. tests/test_layout_check.py plants the other cases in copies of the drawn mirror with klayout.db: one unit's diffusion cut to half width, the last A unit moved by one track pitch (everything right of a line through its source strip shifted, so no net changes), the left end dummy removed, and a gap cut in the n ring. The centroid rule is also tried there with the unit moved by 10 nm (5 nm at the centroid, passes) and 12 nm (6 nm, fails). The case of two units whose gate and drain wiring are swapped is drawn by the generator itself from a sequence changed inside the test (D B B B A D over D A A A B D), because rewiring a drawn row with klayout.db would mean rerouting it. Both views of such a cell come from one placement, so LVS against its netlist passes, and the check fails it on the centroids in y.

The same file draws the device sampler with its nfet group as a plain row (`dummies = false`). That drawing passes against its own floorplan and fails at both ends of the row against the sampler's floorplan, which declares dummies. The sampler as normally drawn fails against the plain floorplan on its two dummies, whose nets fit no device of a group without dummies.

tests/test_layout_check_regions.py plants the same cases in the comparator as drawn in regions: one unit at half width, a unit moved by one track pitch, the left end dummy removed, a gap in the shared n ring, a gap in the outer p ring and the swapped wiring. The moved unit is drawn by the generator with the bias pair's source strip one track wider, because a stretch of the drawn cell would cross the gates of the groups stacked above and below it. The swapped cell is drawn with ibias routed first, because in the floorplan's own order the router finds no path for ibias on it. The bias's leak pool passes as drawn and fails with 5 units when the diffusion under one of its gates is cut away.

tests/cases/layout_check_edits.toml lists the cases that the check must fail through its command line: an empty top cell, one resistor body removed (in the sampler and in the bias), one poly.res marker removed (three segments in series where the floorplan lists four), a unit copied outside every ring, the mirror's n-well cut down to its ring, an n-well drawn over one nfet, the lvtn marker removed from the device sampler, a gap cut in the resistor sampler's ring, and rings drawn on the wrong net. The last are drawn by the generator from a floorplan changed in memory after parsing, because the generator itself refuses a ring off its rail.

## Cells

| cell | contents | area | run |
| --- | --- | --- | --- |
| mirror_synapse | PMOS 1:1 mirror, D A B B A D, W = 1.5 um, L = 10 um per unit, n ring to vdd and p ring to vss | 371.0 um2 | `signoff run signoff/lif_neuron.toml` |
| spike_comparator | NMOS input pair (W = 2 um, L = 1 um) and PMOS load (W = 2 um, L = 2 um), four units a device in ABBA over BAAB, with a pfet gain stage, nfet bias and tail, and an inverter, seven groups in two regions | 477.3 um2 (846.4 um2 in two tiers) | the same run |
| beta_bias | six nfet groups and the resistor of 39 segments in rows below seven pfet groups in two rows, in two regions with one p+ bar | 1943.6 um2 (1960.6 um2 with 48 segments of 13 um, 3298.8 um2 with the earlier 22-unit leak diode, 7934.6 um2 in two tiers) | `signoff run signoff/lif_neuron.toml --only drc,lvs,pex` |
| lif_neuron | the three cells above as parts and the neuron's 20 own transistors, two MIM capacitors, packed on the grid in two regions with a p+ bar under the n ring | 2990.7 um2 (67.45 um x 44.34 um) | `signoff run signoff/lif_neuron.toml` |
| resistor_sampler | four res_xhigh_po_0p35 segments of 10 um in series inside a p ring, ports on met3 | 113.7 um2 | the same run |
| mim_sampler | one cap_mim_m3_1 of 20 um x 20 um over the first four of eight segments of 10 um in series, the other four beside it, inside a p ring, ports on met3 | 777.9 um2 | the same run |
| device_sampler | one D M M D row of each of the four transistors (W = 1 um, L = 0.5 um), ports on met3 | 194.0 um2 | the same run |

The device, resistor and MIM samplers have no bench. They are in the sign-off configuration so that DRC, LVS and extraction judge every primitive, including the via stack up to met3, the resistor's heads and links and the capacitor's plates and tabs, on each run. tests/test_resistor.py simulates the resistor sampler's sized netlist at tt and holds its resistance within 1% of the card's own equations worked by hand (4 x 73.5 kOhm).

![lif_neuron layout, written by make views](lif_neuron.png)

![spike_comparator layout, written by make views](spike_comparator.png)

![device_sampler layout, written by make views](device_sampler.png)

![resistor_sampler layout, written by make views](resistor_sampler.png)

![mim_sampler layout, written by make views](mim_sampler.png)
