"""The cells that roblen build draws and signoff judges."""

from dataclasses import replace
from pathlib import Path

from .cells.diffpair import DiffPair
from .cells.guardring import GuardRing
from .cells.inductor import CoupledInductor
from .cells.line import DistLine
from .cells.mim import MimArray
from .cells.mirror import Mirror
from .cells.rppd import RppdTerm
from .cells.section import LcSection
from .cells.shield import Shield


SIZING = Path(__file__).resolve().parent.parent / "designs" / "dlc6" / "sizing.json"


def block(path=SIZING):
    """dlc6 as its sizing describes it."""
    from . import sizing
    return DistLine.from_sizing(sizing.load(path), name="dlc6", source=str(path))


def pair_of_sections(line):
    """The block's first and last sections abutted, without the bias: the cell that proves the coupling across
    sections reaches the simulation."""
    first, last = line.sections[0], line.sections[-1]
    return DistLine(name="dlc6_two", sections=(replace(first, name="dlc6_two_s1"), replace(last, name="dlc6_two_s2")),
                    feed_ohm=line.feed_ohm)


def cells():
    line = block()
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
        Mirror(name="mirror", w="2u", fingers=2, ratios=(5,)),
        Mirror(name="mirror_cc", w="2u", fingers=2, ratios=(2, 2), common_centroid=True),
        DiffPair(name="diffpair_cc", w="10u", l="0.13u", fingers=2, common_centroid=True),
        # the block, and two of its sections
        line,
        pair_of_sections(line),
    ]
