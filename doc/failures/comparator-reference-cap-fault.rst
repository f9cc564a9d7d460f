Reference capacitor fault no longer caught
==========================================

What failed
    With the follower clamp (commit 15597ea) the planted fault
    comparator_reference_cap (nref's MIM capacitor at a tenth of its width)
    left model_comparator_offset at 0.0625 LSB, as without it, against the
    0.3 LSB it must exceed. At a hundredth of its area the figure was the
    same (model bench, tt, low range, convert = 0, on a patched copy).

Cause
    The sink switch and its copy on nref give ncmp and nref each a path of
    about 1 uS to dump. The release charge on a smaller nref decays within
    the integration, so nref's capacitance no longer sets the threshold.

Fix
    None in that design, which should not be made worse to catch a fault.
    If a clamp with a path from nref to dump is adopted, the fault list
    needs a case that it does feel, for example the follower's copy on nref
    left out. The sign-off comparator is unchanged and still fails the row
    under the patch.
