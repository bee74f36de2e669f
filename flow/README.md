# Sequencer place and route

The sequencer is placed and routed by the stock OpenROAD flow of the PDK's ihp-sg13g2 platform, from synthesis of rtl/alpmix_sequencer.sv through floorplan, placement, clock tree, routing and the final reports. The kit's KLayout rules then run on the final GDS. You start it with `flow/run.sh FOLDER`, which keeps every result, log and report in FOLDER and writes nothing to the source tree. The flow bench runs the same script in its run folder:

    signoff sim signoff/alpmix.toml flow --corner typical --out build/signoff/NAME

The flow's `make lvs` fails as installed, so it is not run. The logic of the synthesised netlist is judged by the seq bench instead.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Clock | lo_div on port clk, 2.304 ns (433.92 MHz), 50 ps uncertainty | |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, −40 C) | the flow repairs and times both in one session |
| HOLD_SLACK_MARGIN | 0.05 ns | |
| Derate | 0.95 early, 1.05 late | set in the SDC, so it applies to repair and reports alike |
| Outputs | 20% of the period of output delay, 10 fF of load | |
| Die | 100 um square, core inset by 17.5 um | the platform's TopMetal1 straps need a core at least 54 um wide |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| Routing tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| Global routing adjustment | 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are left out |
| NUM_CORES | 1 | |

en is set as a false path. It clears every flop asynchronously, and its release passes the two-flop synchroniser while every later flop still holds its reset value, so no recovery or removal path through it is real.

## Figures

| Figure | Source |
|---|---|
| route_violations | detailed-route DRC errors, plus nets with antenna violations, plus KLayout rule items other than density and coverage |
| setup_slack_ns | worst setup slack over both corners, from 6_report.json |
| hold_slack_ns | worst hold slack over both corners, from 6_report.json |

The density and coverage rules of the kit's deck are judged on the whole chip after fill, and a 100 um block cannot meet them on its own. They are printed apart as density_items. The bench checks each slack against the worst path of 6_finish.rpt and prints the corner that set it. It gives no figure when a report is missing or garbled, when the two sources disagree, or when the final constraints lack the derates.

The flow bench in the CI run (`signoff run signoff/alpmix.toml`) of commit da5643c placed 57 cells and read:

| Figure | Value | Corner |
|---|---|---|
| route_violations | 0 | |
| setup_slack_ns | 0.9008 | slow |
| hold_slack_ns | 0.0781 | fast |
| density_items | 15 | |

It took 127 s of CPU.
