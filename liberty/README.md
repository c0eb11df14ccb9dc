# Committed Liberty samples

`omleak__tt_025C_1v80.lib` is a generated file. It was written by

    build/cmake/omleak characterise

from the configuration in `config/library.toml`, and copied here from `build/lib/tt_025C_1v80/`. `signoff run` compares it with the library just built (`[[rebuilt]]` in `signoff/omleak.toml`), and `omleak verify liberty/*.lib` holds it against direct ngspice runs of the netlists its values were written from (the extracted views that `omleak extract` writes for the kit cells, the netlists of record for the own cells), so a library that no longer matches its netlists is caught.

After a change that moves its values, run the command again and copy the file.
