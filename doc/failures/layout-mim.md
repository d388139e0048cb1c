# MIM capacitors over the transistor rows

The four MIM capacitors of the core (XC1 of each booster, XC4 and XC5) sit over the upper rows. The output capacitors XC2 and XC3 were drawn the same way until they left the core for the sampling network (`doc/failures/cm-loop-hold-slow.md`). The rows under them use Metal1 to Metal3 only. The top plate (TopMetal1) steps down through a Metal5 island beside the plate to Metal4 and the spine of its net. The bottom plate (Metal5) leaves through a tab to a vss spine on Metal4.

The kit's generator `sg13g2::cap_cmim` puts the lower left corner of the Metal5 bottom plate at the box, not the capacitor. The plate surrounds the MIM by 0.6 um, so a 5 um capacitor placed at (10, 10) spans 10 to 16.2 um, and the TopMetal1 plate covers the MIM less 0.2 um on each side. With its default `doports 1` the generator also labels both plates inside its own cell, and Magic moved the top plate's label onto the MIM contact layer. The layout script passes `doports 0`, so that only the top cell carries labels.

Via4 must stay 0.81 um from the MIM (MIM.i), which the 0.6 um plate surround does not give. The bottom plate therefore gets a 1 um tab, and the via sits on the tab. The TopVia1 on the island must be at least 1.17 um from the MIM contact, and the island at least 0.6 um from the bottom plate.

The extracted capacitor lists the top plate first (`X11 xota_boostn vss cap_cmim l=5u w=5u`), as LVS expects.
