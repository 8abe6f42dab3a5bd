# deliberate error: the nwell entry has lost its closing brace
site {name CoreSite width 0.48 height 3.78}
vss_rail {layer Metal1 y0 -0.22 y1 0.22}
vdd_rail {layer Metal1 y0 3.56 y1 4}
sub_tie {activ_y0 -0.15 activ_y1 0.15 psd_y0 -0.18 psd_y1 0.18 psd_overhang 0.07 cont_size 0.16 cont_pitch 0.48 cont_x0 0.16 cont_y 0}
well_tie {activ_y0 3.63 activ_y1 3.93 cont_size 0.16 cont_pitch 0.48 cont_x0 0.16 cont_y 3.78}
nwell {y0 1.75 y1 4.17 overhang 0.24
psd {y0 1.76 y1 3.6 overhang 0.07}
boundary {layer prBoundary}
layers {Activ {1 0} GatPoly {5 0} Cont {6 0} Metal1 {8 0} pSD {14 0} NWell {31 0} prBoundary {189 4}}
