Pictures
========

Every file here is generated; none is drawn by hand.

``layout.png``
    The drawn core, hatba_core, from ``build/layout/hatba_core.gds``.
    Generator: ``hatba/layout_png.py``, run by ``make layout-png`` (which
    first runs ``make draw``).
