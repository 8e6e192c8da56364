"""The cells that roblen build draws and signoff judges."""

from .cells.diffpair import DiffPair
from .cells.guardring import GuardRing
from .cells.inductor import CoupledInductor
from .cells.mim import MimArray
from .cells.rppd import RppdTerm
from .cells.section import LcSection
from .cells.shield import Shield


def cells():
    return [
        DiffPair(name="diffpair", w="10u", l="0.13u", fingers=4),
        DiffPair(name="diffpair_split", w="10u", l="0.13u", fingers=4, shared_source=False),
        GuardRing(name="guardring", width="20u", height="8u"),
        Shield(name="shield", width="80u", height="60u"),
        CoupledInductor(name="ind_octagon", shape="octagon", width="8u", diameter="100u"),
        CoupledInductor(name="ind_hairpin", shape="hairpin", width="8u", length="200u", span="60u"),
        CoupledInductor(name="ind_pair", shape="hairpin", width="8u", length="200u", span="60u",
                        pair=True, gap="4u", shield=True),
        # the arrangement study's winding pairs, at the chosen line's size
        CoupledInductor(name="ind_pair_a", shape="hairpin", width="8u", length="196.885u", span="40u",
                        pair=True, gap="4u", shield=True),
        CoupledInductor(name="ind_pair_a_reversed", shape="hairpin", width="8u", length="196.885u", span="40u",
                        pair=True, gap="4u", reversed=(False, True), shield=True),
        CoupledInductor(name="ind_pair_c", shape="hairpin", width="8u", length="183.38u", span="40u",
                        pair=True, gap="3u", shield=True),
        CoupledInductor(name="ind_serpentine", shape="serpentine", width="8u", length="100u", span="20u", legs=4),
        RppdTerm.for_resistance("rppd_term", 150, "2u"),
        MimArray(name="mim_array", w="5u", l="5u", columns=2, rows=2),
        LcSection(name="lcsection"),
        # a section of the chosen arrangement, at the chosen line's size
        LcSection(name="lcsection_c", placement="input", w_device="10u", fingers=5, winding_length="183.38u",
                  winding_span="40u", winding_gap="24u", next_gap="3u"),
    ]
