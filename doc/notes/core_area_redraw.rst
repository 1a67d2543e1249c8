Core area of the first redraw
=============================

Failure
-------
The first redraw of the core with the pair at twice the current, the wider drivers and the larger sinks was 0.0355 mm2 by ``make draw``, over the 0.03 mm2 that the linearity work must keep.

Cause
-----
The new tail (40 fingers) and the larger sinks were placed in the sink rows, which are already the widest, and the shares' narrow fingers made the driver row long. The core's width is set by its widest row.

Fix
---
The tail moved into the two pair rows beside the pair's dummies, the shares are drawn as 20 um fingers, and the degeneration resistors share one row with the DDA's. The core is now 174.4 by 149.9 um, 0.0261 mm2.
