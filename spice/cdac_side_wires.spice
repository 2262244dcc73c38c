* estimated wire loads of one side, inserted into its schematic netlist for simulation;
* the layout's own extraction replaces them once the drawn side is simulated
* top-plate bus across the array and to the comparator, as the drawn side extracts (49.4 fF to the rails)
XCwtop top vss cparasitic C=50f
* bottom plates: 0.1 fF a unit plus 0.5 fF of wire
XCwseg[14] bs[14] vss cparasitic C=3.7f
XCwseg[13] bs[13] vss cparasitic C=3.7f
XCwseg[12] bs[12] vss cparasitic C=3.7f
XCwseg[11] bs[11] vss cparasitic C=3.7f
XCwseg[10] bs[10] vss cparasitic C=3.7f
XCwseg[9] bs[9] vss cparasitic C=3.7f
XCwseg[8] bs[8] vss cparasitic C=3.7f
XCwseg[7] bs[7] vss cparasitic C=3.7f
XCwseg[6] bs[6] vss cparasitic C=3.7f
XCwseg[5] bs[5] vss cparasitic C=3.7f
XCwseg[4] bs[4] vss cparasitic C=3.7f
XCwseg[3] bs[3] vss cparasitic C=3.7f
XCwseg[2] bs[2] vss cparasitic C=3.7f
XCwseg[1] bs[1] vss cparasitic C=3.7f
XCwseg[0] bs[0] vss cparasitic C=3.7f
XCwf6 bf[6] vss cparasitic C=3.7f
XCwf5 bf[5] vss cparasitic C=2.1f
XCwf4 bf[4] vss cparasitic C=1.3f
XCwf3 bf[3] vss cparasitic C=0.9f
XCwf2 bf[2] vss cparasitic C=0.9f
XCwf1 bf[1] vss cparasitic C=0.7f
XCwf0 bf[0] vss cparasitic C=0.6f
XCwa6 ba[6] vss cparasitic C=6.9f
XCwa5 ba[5] vss cparasitic C=3.7f
XCwa4 ba[4] vss cparasitic C=2.1f
XCwa3 ba[3] vss cparasitic C=1.3f
XCwa2 ba[2] vss cparasitic C=0.9f
XCwa1 ba[1] vss cparasitic C=0.7f
XCwa0 ba[0] vss cparasitic C=0.6f
* vres bus along the driver row and the boosted gate to the range switches
XCwvres vres vss cparasitic C=30f
XCwgate gate vss cparasitic C=5f
