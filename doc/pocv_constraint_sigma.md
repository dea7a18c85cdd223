# Constraint sigma in OpenSTA 3.1

The case in `tests/cases/pocv/` is a two-cell library timed in OpenSTA with variation on. A flop (`pocv_dff`, clocked on `CLK`) launches through a buffer (`pocv_buf`) into a second flop's `D`, on a 1 ns clock with ideal clock edges and a 50 ps input transition. Every delay and slew table carries `ocv_sigma_*` tables with `sigma_type` early and late, and the setup_rising and hold_rising timing groups of `D` carry `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint`, early and late, under the names that Liberty gives them. The three libraries differ only in the sigma values below.

| library | constraint sigma, early / late (ps) | buffer delay sigma, early / late (ps) | flop CLK to Q delay sigma, early / late (ps) |
|---|---|---|---|
| `pocv_base.lib` | 0 / 0 | 4 / 6 | 8 / 12 |
| `pocv_constraint_sigma.lib` | 30 / 50 | 4 / 6 | 8 / 12 |
| `pocv_delay_sigma.lib` | 0 / 0 | 20 / 30 | 8 / 12 |

The early and late constraint sigmas differ so that you can tell from a slack which of the two OpenSTA applied. The library has a delay template and a constraint template, because OpenSTA warns (1251) on a check table that is indexed by delay axes.

## Running the case

`tcl/pocv_constraint_sigma.tcl` turns variation on, reads the library named by `POCV_LIBERTY` (or by a Tcl variable `pocv_liberty` set before the script is sourced), reads `pocv_top.v` and `pocv_top.sdc`, and prints the setup and hold reports of the path `launch/CLK` to `capture/D` with six digits in ns. It stops with an error when the library is missing or cannot be parsed, when any step prints a warning, and when a report has no slack line. Run it from the top of the repository:

    POCV_LIBERTY=tests/cases/pocv/pocv_base.lib sta -no_init -no_splash -exit tcl/pocv_constraint_sigma.tcl
    POCV_LIBERTY=tests/cases/pocv/pocv_constraint_sigma.lib sta -no_init -no_splash -exit tcl/pocv_constraint_sigma.tcl
    POCV_LIBERTY=tests/cases/pocv/pocv_delay_sigma.lib sta -no_init -no_splash -exit tcl/pocv_constraint_sigma.tcl

The script's last two lines give the slacks (`setup slack 0.558484 ns`, for example). The runs below were made on 2026-12-20 with OpenSTA 3.1.0 (`sta -version`, whose banner names no commit).

In this OpenSTA, variation is switched on with two variables:

    set sta_pocv_mode normal
    set sta_pocv_quantile 3

The 2.x command `set_pocv_sigma_factor` does not exist. The variables are traced onto `sta::set_pocv_mode` and `sta::set_pocv_quantile`, but you should set the variables, because `sta::set_pocv_mode` accepts a misspelt mode without an error and leaves the mode at `scalar`. The sigma tables are read whatever the mode, so the mode can be set before or after `read_liberty` with the same slacks. It must be set before the first timing update, because setting it after a report makes `sta` end with a segmentation fault (exit status 139). The script sets both variables first.

## Results

The slacks are in ns. The scalar slack is the one OpenSTA reports with `sta_pocv_mode` left at `scalar`, and it is the same for every library.

| library | setup slack | hold slack | scalar setup slack | scalar hold slack |
|---|---|---|---|---|
| `pocv_base.lib` | 0.558484 | 0.271596 | 0.598734 | 0.298429 |
| `pocv_constraint_sigma.lib` | 0.558484 | 0.271596 | 0.598734 | 0.298429 |
| `pocv_delay_sigma.lib` | 0.501801 | 0.233807 | 0.598734 | 0.298429 |
| misspelt probe | 0.443427 | 0.204514 | 0.598734 | 0.298429 |

No run printed a warning, the misspelt probe included. The reports of `pocv_base.lib` and `pocv_constraint_sigma.lib` are identical line for line, and the `library setup time` (-0.083665) and `library hold time` (-0.012248) lines carry no sigma in either.

Every slack under variation is the scalar slack less three times the root sum of squares of the sigmas on the path, late sigmas for setup and early ones for hold. For `pocv_base.lib` the setup path holds 12 ps and 6 ps, so 0.598734 ns less 3 x 13.416 ps gives 0.558485 ns against the reported 0.558484 ns, which differ only by the rounding of the scalar slack, and for `pocv_delay_sigma.lib` it holds 12 ps and 30 ps, which gives 0.501801 ns. The hold slacks follow the same rule from 8 ps and 4 ps, and from 8 ps and 20 ps.

The misspelt probe is `pocv_constraint_sigma.lib` with its four constraint sigma group names spelt as the binary spells them (`ocv_sigma_rise_constraiint` and `ocv_sigma_fall_constraiint`, as `strings` shows `ocv_sigma_{}_constraiint`). It was run in a scratch folder outside the repository and is not part of the case. Its slacks are those of the same rule with the constraint sigma added to the sum, 50 ps late on the rising setup check (0.443428 ns by hand) and 30 ps early on the falling hold check (0.204514 ns).

## Findings

OpenSTA 3.1.0 never applies a constraint sigma written under Liberty's names. `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` are parsed without a warning and change no slack, while a delay sigma does, and the same tables under the misspelt name `ocv_sigma_{rise,fall}_constraiint` move the setup and hold slacks by the amounts that this rule predicts, to the sixth digit. The project keeps Liberty's names, so in this OpenSTA every setup and hold check of the written library is timed without its spread.

The case also shows these points, which you need when you read slacks under variation from this build:

- Only the slack line of `report_checks` includes the sigma term. `get_property` of a path's `slack` and the `slack` field of `report_checks -format json` give the scalar slack, and `report_worst_slack -max` takes the sigma term with the wrong sign. With `pocv_delay_sigma.lib` it reports 0.564775 ns, where `report_checks` gives 0.492775 ns at output `q`, whose scalar slack is 0.528775 ns.
- Where a check sigma is applied, the `library setup time` line moves by three sigmas of the check alone (-0.233665 ns in the misspelt probe), so the lines above a slack no longer add up to it.
- With `sta_pocv_mode skew_normal` and only `ocv_sigma_*` tables, every slack of the three libraries and of the misspelt probe equals the scalar slack, so that mode takes no spread from `ocv_sigma_*` tables.
