Reports of one run of flow/run.sh (the stock flow on the sequencer, 2026-12-23), for
tests/test_flow_report.py: sta_*.rpt and power.rpt as flow/timing.tcl wrote them; route.json is the
flow's route metrics (5_2_route.json, its detailedroute entries) with the two counts that the
report adds set by hand to 2 (DRC) and 1 (antenna nets), so that a test sees their sum.
