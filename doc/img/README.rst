Pictures
========

Every file here is generated; none is drawn by hand.

``layout.png``
    The drawn core, hatba_core, from ``build/layout/hatba_core.gds``.
    Generator: ``hatba/layout_png.py``, run by ``make layout-png`` (which
    first runs ``make draw``).

``closed_loop.png``
    The closed-loop response at every corner, from the ac bench's runs.
    Generator: ``hatba/datasheet.py``, run by ``make datasheet``.

``loop_gain.png``
    The loop gain of the differential and common-mode loops at every corner,
    from the loop bench's runs. Generator: ``hatba/datasheet.py``, run by
    ``make datasheet``.

``step.png``
    The 0.8 V step at every corner, from the settle bench's runs, with the
    model's step where the model runs exist. Generator:
    ``hatba/datasheet.py``, run by ``make datasheet``.

``hd3.png``
    HD3 of the transistors at ss_cold and ss_hot, from the hd3 bench's
    runs, with the model's HD3 against swing (a sine through the whole model)
    where the model runs exist.
    Generator: ``hatba/datasheet.py``, run by ``make datasheet``.

``noise.png``
    The input noise density from the model at every corner. Generator:
    ``hatba/datasheet.py``, run by ``make datasheet`` when the model runs
    exist. Without them the generator removes this picture and the datasheet
    says that the model was not run.

``sndr.png``
    The output spectrum of the model's 20 MHz multitone record.
    Generator: ``hatba/sndr.py``, run by ``make sndr``.
