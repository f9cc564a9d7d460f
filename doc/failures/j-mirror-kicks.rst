Separate J mirror lets bias kicks into J
========================================

What failed
    With the separate J mirror of bias-j-current.rst, first built with its
    NMOS cascode on vbnc, an unfiltered xpn gate, and the PMOS cascode
    gates on a line vcj of their own (a quarter unit current on 0.8 pF),
    the settling bench at tt on the high range gave 0.129% FS against the
    0.01% of memcell_settling. With a filter on the xpn gate it gave
    0.018%. A stiffer vcj (one unit on 3.2 pF) brought tt back to 0.0102%,
    but ff_hot rose from 0.0079% to 0.0173%.

Cause
    The old vbn feed was immune to the cell drains. xsp1 has no cascode, so
    vbnc kicks never reached vbp, and the filtered vbpf drove xpn directly.
    The new mirror had two paths in. Kicks on vbnc passed through the NMOS
    cascode into the diode node vbpj, and kicks on vbn reached vcj through
    the gate-drain capacitance of xpnk. In scratch copies at ff_hot a 2 nF
    capacitor on vcj gave 0.0115%, one on the filtered xpn gate 0.0087%,
    and a quiet copy of vbnc on the NMOS cascode 0.0127%.

Fix
    The NMOS cascode takes its gate from a quiet copy of vbnc (one finger of
    the vbnc diode fed from vbpf, 10 uA). The PMOS cascode gates are tied
    to ground, so vcj is gone. The mirror devices keep at least 0.30 V of
    source-drain voltage (ss_cold) and the cascodes at least 0.26 V
    (ff_hot), above their saturation voltages of 0.20 V and 0.16 V. The xpn gate goes through two long NMOS and 7.2 pF.
    The settling bench gives 0.0079% (tt), 0.0017% (ss_cold) and 0.0069%
    (ff_hot), schematic, and memcell_settling is met.

Power-up
    A scratch deck of the bias generator and the subtractor, with vdd
    ramped from 0 in 10 us and the reference from a PMOS mirror on the
    ramped supply, timed each line to within 0.01% of its final value.
    With 7.2 pF the filtered node starts at vdd, where its NMOS barely
    conduct, and J took 46 us (tt) and 63 us (ff_hot) against 21 us and
    26 us before. xfs now joins the filtered node to vbpj until vbn is up.
    J then takes 30 us (tt), 26 us (ss_cold) and 36 us (ff_hot), and the
    subtractor 15 us on each corner against 11 to 14 us before. The extra
    time is the filter's own time constant of about 2 us. 1.8 pF on the
    same filter gave J within 23 us but a settling change of 0.011% (tt)
    and 0.014% (ff_hot).
