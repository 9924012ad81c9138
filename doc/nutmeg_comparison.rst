Comparisons in ngspice control blocks
=====================================

The first ``logic_cosim`` deck computed its code with ``(level > half)`` inside ``let``. In an ngspice control block ``>`` redirects output, so the rest of the line was lost and ngspice stopped on an invalid expression. The decks now use ``gt`` and ``lt``.
