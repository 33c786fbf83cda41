# The stock flow gives one slack for both corners

## Seen
With CORNERS = slow fast, the stock flow's final report and its metrics give one worst setup slack and one
worst hold slack, taken over both corners. Asking OpenROAD for one corner with `report_worst_slack -corner slow`
stopped the session with STA-0562, because this OpenROAD's timer has no `-corner` on that command.

## Cause
This OpenROAD's timer works in scenes. Its reports take `-scenes` and the corner names serve as scene
names, while `report_worst_slack` takes neither.

## Fix
The flow's final step sources `flow/corners.tcl` (POST_FINAL_REPORT_TCL), which writes
`reports/ihp-sg13g2/pll_ctrl/base/6_corners.rpt` on the extracted layout: the worst slack of every path group
from `report_checks -scenes CORNER -format slack_only`, for setup and for hold, and `report_power -corner CORNER`
at each corner, then the cell area without fill. `sim/flow.py` takes the least slack over the groups at each
corner, and fails on any line of that report it does not know.
