One reset inverter per flip-flop
================================

The first synthesis of ``sar_logic`` held 42 ``clkinv_1`` cells, one in front of the reset pin of every flip-flop. ``dfflibmap`` maps a flop with an active-high clear onto ``dfrtp`` by adding its own inverter for each flop, and ``abc`` never sees those inverters, so they are not shared. They added 78 MOSFETs to the gate view and put 39 inverter inputs on the ``pd`` buffer.

An ``opt_merge -share_all`` after ``dfflibmap`` now merges them into one inverter that drives every ``RESET_B``.
