# Coarse-step study

Written by robustmargin/studies/coarse_step.py in run 2026-12-21T03:24Z 6de1e83, run as `robustmargin study coarse-step --jobs 2`. Each point is a glitch on o21ai_2 pins A1, A2 and B1 at ss_150C_1v60 near its immunity, judged twice. The project's deck limits its step to a twentieth of the width and judges the rawfile's samples. The coarse deck is the same circuit with the same options and window, with the output written every 50 ps by `.option interp` and judged by `.measure` on those samples, as a sweep set up for speed would be. The immunity of each point is the project's search at 1 mV. 136 of the 240 side state, region, width and load points searched lie at the search limit and have no height near an immunity, and heights above vdd are not tried.

Of 602 points, 6.1 % are judged wrongly by the coarse step, 6.1 % as passing where the output failed and 0.0 % as failing where it did not. The table below gives the share by height relative to the immunity.

| height against the immunity | points | wrong | false pass | false fail |
|---|---|---|---|---|
| -10 % | 104 | 0.0 % | 0.0 % | 0.0 % |
| -5 % | 104 | 0.0 % | 0.0 % | 0.0 % |
| -2 % | 104 | 0.0 % | 0.0 % | 0.0 % |
| +2 % | 101 | 17.8 % | 17.8 % | 0.0 % |
| +5 % | 98 | 11.2 % | 11.2 % | 0.0 % |
| +10 % | 91 | 8.8 % | 8.8 % | 0.0 % |

The table below gives the share by glitch width.

| width (ns) | points | wrong | false pass | false fail |
|---|---|---|---|---|
| 0.02 | 3 | 0.0 % | 0.0 % | 0.0 % |
| 0.04 | 35 | 45.7 % | 45.7 % | 0.0 % |
| 0.07 | 46 | 34.8 % | 34.8 % | 0.0 % |
| 0.12 | 59 | 8.5 % | 8.5 % | 0.0 % |
| 0.2 | 104 | 0.0 % | 0.0 % | 0.0 % |
| 0.35 | 115 | 0.0 % | 0.0 % | 0.0 % |
| 0.6 | 120 | 0.0 % | 0.0 % | 0.0 % |
| 1 | 120 | 0.0 % | 0.0 % | 0.0 % |
