The model bench's lp default
============================

Failure
-------
The model bench run with lp set (``signoff sim signoff/hatba.toml model --corner tt --at lp=1``) gave a transistor crossover of 46.2 MHz, the full mode's, where the loop bench with lp high gives 28.5 MHz.

Cause
-----
The model bench writes its own decks. Each set lp to 0 by a .param line placed after the include of signoff's header, whose .param lp=1.0 it therefore overrode.

Fix
---
The default stands ahead of the header's include, so that a value that a row or ``--at`` sets wins. The same run then gave 28.5 MHz in the transistors and 28.8 MHz in the model.
