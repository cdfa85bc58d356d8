# Decks that join the mixer's blocks themselves

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE_NETS = ["rfp", "rfn", "glop", "glon", "lobias", "ifp", "ifn", "iref", "range", "vdd", "0", "vssrf"]


def instances(lines, names):
    found = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0] in names:
            found[words[0]] = words[1:]
    return found


def mixer_core():
    # mixer_core's own lines, its ports renamed to the decks' nets
    text = (ROOT / "circuits" / "mixer.spice").read_text().lower()
    body = text[text.index(".subckt mixer_core"):text.index(".ends mixer_core")].splitlines()
    nets = dict(zip(body[0].split()[2:], CORE_NETS))
    return {line.split()[0]: [nets.get(word, word) for word in line.split()[1:]]
            for line in body[1:] if line.strip() and line.split()[0][0] in "xc"}


# Each deck puts bench ammeters between some blocks; naming them back gives mixer_core's nets.
JOINED = {
    "noise.sp": {"sp_quad": "sp", "sn_quad": "sn"},
    "bias_track.sp": {"rfp_feed": "rfp", "rfn_feed": "rfn", "feed_replica": "feed"},
}
AMMETERS = {
    "noise.sp": {"vquadp": ["sp", "sp_quad", "0"], "vquadn": ["sn", "sn_quad", "0"]},
    "bias_track.sp": {"vfeedp": ["rfp_feed", "rfp", "0"], "vfeedn": ["rfn_feed", "rfn", "0"],
                      "vreplica": ["feed", "feed_replica", "0"]},
}


@pytest.mark.parametrize("deck", sorted(JOINED))
def test_deck_joins_the_blocks_as_mixer_core(deck):
    core = mixer_core()
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    held = instances(lines, core)
    held = {name: [JOINED[deck].get(word, word) for word in words] for name, words in held.items()}
    print(f"{deck}: mixer_core has {len(core)} lines, the deck {len(held)}")
    assert held == core, f"{deck} and mixer_core join the blocks differently"
    assert instances(lines, AMMETERS[deck]) == AMMETERS[deck]


def feed_unit():
    # the pair feed unit as bias holds it
    found = instances((ROOT / "circuits" / "bias.spice").read_text().splitlines(), {"xfeedp", "xfeedn"})
    assert set(found) == {"xfeedp", "xfeedn"}, "bias no longer holds both pair feeds"
    units = {name: words[3:] for name, words in found.items()}
    assert units["xfeedp"] == units["xfeedn"]
    return units["xfeedp"]


@pytest.mark.parametrize("deck", ["dtmos.sp", "overdrive.sp"])
def test_feed_copies_match_the_feeds(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    copies = instances(lines, {"xcopyp", "xcopyn"})
    print(f"{deck}: copies {copies}, feed unit {feed_unit()}")
    assert set(copies) == {"xcopyp", "xcopyn"}
    for words in copies.values():
        assert words[3:] == feed_unit(), f"{deck} copies a feed unlike bias's"
