# Main job on a clean clone

`make sim` runs the function testbench on the core extracted from `build/gds/core.gds`, but only `make test` drew that layout and installed the Python packages that draw it. On a fresh clone with an empty HOME, `make sim` therefore stopped at once. The sign-off printed "layout of core: there is no file build/gds/core.gds", marked function_typical and function as not measured, and make ended with status 2.

The sim target now depends on the setup and layout targets, the same steps that `make test` takes first, and CI runs `make sim` ahead of `make test`. A failure of either still fails CI.

Both attempts were run on a fresh local clone with `HOME=$(mktemp -d) make sim`. The table below lists them.

| Attempt | Makefile | Result |
|---|---|---|
| 1 | sim without prerequisites | stopped, no layout, status 2 |
| 2 | sim after setup and layout | function at tt on the extracted core, error 0.801 mV against 3 mV, status 0 |

With `PYTHON_EXE` unset the layout was drawn by python3 with the klayout module from the setup step, as the README describes.
