# vlnggen did nothing: ngspice read the Verilator options as its own

**What did not work.** `ngspice vlnggen -sv --top-module athalf_ctrl_cosim rtl/athalf_ctrl.sv
athalf_ctrl_cosim.v` printed ngspice's banner, exited with status 0 and built nothing (no
object folder, no library, no error).

**Cause.** ngspice parses every option on its command line before it runs the script
`vlnggen`: `-sv` is its own `-s` (server mode) and `-v` (print the version and stop), so the
script never ran. Exit status 0 hides it.

**Fix.** End ngspice's options with `--`: `ngspice -- vlnggen -sv --top-module ...`. The
Makefile's `rtl` target does so, and tests that the library exists afterwards (ngspice's
exit status says nothing). vlnggen names the library after its first argument that ends in
`.v`, so the target copies the wrapper to build/rtl/vlnggen/athalf_ctrl_cosim.v, runs there
and moves the library to build/rtl/athalf_ctrl_cosim.so.
