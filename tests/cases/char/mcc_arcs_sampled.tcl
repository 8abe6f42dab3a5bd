# arcs items of apsis_mcc4_1 that signoff 1.6c failed on 2026-12-24, each judged against the
# state that signoff named as slowest: corner, group, figure, output edge, slew (ns), load (pF),
# table (ps), signoff's ngspice (ps) and signoff's state as the inputs held high
set sampled {
    {tt CLK_CO0 delay fall 0.0186 0.0234 434.4 393.5 {G0 G3}}
    {tt CLK_CO1 slew rise 0.3294 0.0234 250.9 223.4 {CI P0 P1 P2 P3 G3}}
    {tt CLK_CO2 delay fall 0.0966 0.0648 678.1 633 {P0 P2 P3 G2 G3}}
    {tt CLK_CO3 delay fall 0.0966 0.01 337.7 296.2 {P0 P2 P3 G0 G3}}
    {tt CLK_CO3 slew fall 0.0966 0.01 114.7 104 {P1 P3 G2 G3}}
    {ss CLK_CO1 delay fall 1.263 0.001 900.6 836.5 {P0 P1 P2 G1 G2}}
    {ss CLK_CO1 slew fall 1.263 0.001 82.76 76.69 {P0 P2 G1 G3}}
    {ss CLK_CO2 delay rise 0.3294 0.001 745.7 656.8 {CI P0 P1 P2 P3 G0 G3}}
    {ss CLK_CO2 slew rise 0.3294 0.001 90.13 72.87 {P0 P2 P3 G1}}
    {ss CLK_CO3 delay rise 0.3294 0.18 2502 2317 {CI P1 P2 P3 G0 G1}}
}
