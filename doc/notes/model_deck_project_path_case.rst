Model decks in a project path with capitals
===========================================

A clean-clone CI run of commit 5329eb2 from a folder whose name held a capital letter failed model_agreement in
all three draws: the static-carrier fit run never raised READY. The model's command benches wrote the project's
absolute path into the d_cosim model's sim_args, and ngspice lowercases that file name, so Icarus could not open
the compiled logic. ngspice went on without it and only the missing READY stopped the run.

Each run folder now holds a link named ``project`` to the project's root, and the decks reach the compiled logic
and the compiled model through it. A run whose log reports a file that Icarus cannot open fails at once, with
that line as its reason. Both have tests.
