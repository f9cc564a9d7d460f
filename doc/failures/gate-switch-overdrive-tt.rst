Gate switch overdrive at the typical corner
===========================================

What failed
    The memcell bench prints the overdrive of each gate switch while its
    cell samples 0.75 and 2.25 FS. The better device of the pair keeps
    176 mV at ss_cold and 485 mV at ff_hot, but only 90 mV at tt, against
    the 150 mV of memcell_switch_overdrive. The worst case is a cell
    carrying 0.75 FS, on either range.

Cause
    At tt the held gate sits at 0.74 to 0.80 V. There the NMOS has about
    1.0 V of Vgs against a body-affected threshold near 0.9 V, and the PMOS
    has about 0.8 V of Vsg against a threshold near 0.85 V. The two
    devices' windows barely meet in the middle of the supply, so the node
    must sit at least 60 mV lower at tt for the NMOS to reach 150 mV.

Attempt 1
    A narrower memory device raises Vsg and lowers the node. In scratch
    copies of the memcell bench on the high range, the memory legs and the
    vmid replica at w=24 (nf=8, l=1) with a 30 um MIM square kept the
    hold capacitance near 2 pF and gave 161 mV (tt), 228 mV (ss_cold) and
    364 mV (ff_hot). The memory device then moved towards strong inversion
    and kept only 21 to 28 mV of Vds above Vdsat, and the held-current
    error rose to 0.088% (tt), 0.096% (ss_cold) and 0.130% (ff_hot). At
    w=16 the memory device left saturation. vbpc cannot move down to make
    room at ss_cold, where its generator is already starved.

Fix
    Open. With nfet_01v8 and pfet_01v8 alone the overdrive at tt and the
    memory device's headroom at ss_cold conflict. It stands as a listed
    miss.
