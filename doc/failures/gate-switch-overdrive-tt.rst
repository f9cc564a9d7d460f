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

Attempt 2
    The NMOS switch and its dummy are low-threshold devices
    (nfet_01v8_lvt) at the same sizes, two 0.42 um fingers for the switch
    and one for the dummy, which is the narrowest width the model covers.
    The PMOS pair stays standard, because the kit's low-threshold PMOS has
    no model under l=0.35. The layout draws one low-threshold implant
    (lvtn) over the NMOS switch and dummy of each cell.

    The figures below are from signoff sim of each bench on the schematic,
    except core_transmission, which is the extracted core of signoff run
    signoff/zebsi_core.toml. Where a cell holds two figures, they are the
    low and the high range. Errors are in % of FS. memcell_settling runs
    on the high range only, and doubling_error takes 10 mismatch samples.

    ========================  ======  ===========  ===========  ===========
    row                       limit   tt           ss_cold      ff_hot
    ========================  ======  ===========  ===========  ===========
    memcell_switch_overdrive  150 mV  293.4 mV     324.6 mV     488.7 mV
    memcell_transmission      0.15%   0.033/0.132  0.036/0.073  0.044/0.129
    memcell_settling          0.01%   0.0034       0.0050       0.0051
    memcell_loop_stability    45 deg  89.3/72.3    89.4/72.6    89.3/72.8
    doubling_error            0.25%   0.050/0.158  0.059/0.085  0.059/0.142
    core_transmission         0.15%   0.036/0.135  0.043/0.069  0.039/0.140
    ========================  ======  ===========  ===========  ===========

    The overdrive at tt and ss_cold is now the NMOS's. At ff_hot the PMOS
    still gives the figure, and the NMOS keeps 256 mV there. The least
    Vds - Vdsat of the stacks is unchanged at 90.7 mV (ss_cold). Leakage
    of the held gate at ff_hot does not show, since memcell_transmission
    there went from 0.135 to 0.129% on the high range. The loop margin at
    tt on the high range went from 65.7 degrees (memloop on the unchanged
    tree) to 72.3, because the switch resistance in the loop is lower.

    The drawn core stays clean. After make layout, signoff run
    signoff/zebsi_core.toml gave no DRC violation in KLayout or Magic and
    an LVS match of 99 devices and 35 ports, with the nine low-threshold
    fingers extracted as nfet_01v8_lvt. The dummy_gate_phase fault is
    still caught by LVS, and the area is unchanged at 8194 um2. With the
    gate_switch_phase fault applied, memcell_loop_stability keeps 68.2
    degrees at ff_hot on the high range, so that case still misses.

    A variant with the PMOS pair also low-threshold (pfet_01v8_lvt at
    l=0.35, same widths) was run in a scratch copy on the headroom and
    memcell benches only. It gave 356.2 mV (tt), 324.6 mV (ss_cold) and
    962.5 mV (ff_hot), and a held-current error of 0.036 / 0.126% (tt),
    0.036 / 0.069% (ss_cold) and 0.047 / 0.112% (ff_hot). It is not
    adopted, because the NMOS alone meets the row with 143 mV to spare and
    the longer PMOS would have to be redrawn in the band with its own
    implant. Its settling and layout were not run.

Fix
    The NMOS half of each gate switch and its dummy are nfet_01v8_lvt
    (Attempt 2). The row is met at every corner on both ranges.
