# Committed Liberty samples

The two files here are generated. `omleak__tt_025C_1v80.lib` was written by

    build/cmake/omleak characterise

from the configuration in `config/library.toml`, and copied here from `build/lib/tt_025C_1v80/`. `omleak_hdll__tt_025C_1v80.lib` was written by

    build/cmake/omleak --config config/library_hdll.toml --bounds spec/leakage_hdll.toml --out build/hdll characterise

and copied here from `build/hdll/lib/tt_025C_1v80/`.

`signoff run` compares each with the library just built (`[[rebuilt]]` in `signoff/omleak.toml` and `signoff/omleak_hdll.toml`), and `omleak verify` holds it against direct ngspice runs of the netlists its values were written from (the extracted views that `omleak extract` writes for the kit cells, the netlists of record for the own cells), so a library that no longer matches its netlists is caught.

After a change that moves their values, run the commands again and copy the files.
