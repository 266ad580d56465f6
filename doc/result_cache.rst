Result cache
============

Several benches need the same block simulations at a corner. The lane, xtalk, zout, zout_mc, rl,
ffe and model benches all start from the model's parameter file, which takes 6 to 10 CPU minutes
to simulate, and the lane, ser2 and serializer benches settle the clock receiver. These results
are kept in ``build/cache`` and made once for each set of inputs, so a sign-off simulates each
corner's parameters once and every other bench at that corner reuses them.

What is shared
--------------

==================== ===================================================== ==================
Result               Used by                                               Stored as
==================== ===================================================== ==================
model parameters     lane, xtalk, zout, zout_mc, rl, ffe and model benches the parameter file
replica tables       the model parameters                                  JSON
comparator offsets   the model parameters                                  JSON
receiver settling    the model parameters, lane, xtalk, ser2, serializer   JSON
``link_run`` binary  calibration and training in Verilator                 the executable
``link_eval`` binary model eye and PRBS31 runs                             the executable
==================== ===================================================== ==================

The key of a corner's result covers the header and cells that signoff wrote for the bench (without
their comment lines, which name the bench), vdd, temperature, the resistor, capacitor and wire
scales, the text of every file under ``benches``, ``channel``, ``circuits`` and ``model``, the files
that the header includes, and the versions of ngspice, Python, numpy and the OSDI model. A binary's
key covers the text of ``benches``, ``model``, ``rtl`` and ``verif`` and the Verilator version. Any
edit, and any fault planted in a copy of the project, therefore gives a new key.

How it works
------------

The first bench that needs a result takes the entry's lock (``fcntl.flock``), simulates, and stores
the result under a new name before it renames it into place, with a digest beside it. A bench that
finds the lock taken waits for it and then copies the stored file into its own run folder. A bench
that waits for a corner's parameters simulates the replicas, comparator and clock receiver in the
meantime, which shortens the first bench's run. An entry whose digest or content does not check is
simulated again. A failure reaches only the benches that were waiting for it, and a later bench
tries again.

Each bench logs what it did, for example::

   cache: computing model parameters at tt (characterise key 7ea898cedad3ed0d) in .../ffe/tt/trims/model
   cache: reused model parameters at tt (characterise key 7ea898cedad3ed0d), computed in .../ffe/tt/trims/model

A reused result is byte for byte the one that was computed, so every figure is the same as without
the cache. Only the benches' own ``cpu_s`` figures fall, because they no longer count the shared
simulations.

Clearing it
-----------

``.ci/run`` empties ``build/cache`` before the sign-off, so each CI run simulates every corner once.
Between your own ``signoff sim`` runs the cache persists, so a second bench at a corner starts from
the stored parameters. Run ``rm -rf build/cache`` to force every block simulation to run again, for
example after you change a tool outside the project. The tests keep their own cache in a temporary
folder.
