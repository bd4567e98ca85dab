* Static controls for the benches that run without the sequencer: the peak detector tracks shp
* (pd_rst high, hold low), each through 1 kohm from an ideal bench level.
vholdsrc holdsrc 0 0
rhold holdsrc hold 1k
vpdrsrc pdrsrc 0 {vdd}
rpdrst pdrsrc pd_rst 1k
