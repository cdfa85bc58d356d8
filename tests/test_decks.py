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
    # mixer_core's own elements, its ports renamed to the decks' nets
    text = (ROOT / "circuits" / "mixer.spice").read_text().lower()
    body = text[text.index(".subckt mixer_core"):text.index(".ends mixer_core")].splitlines()
    nets = dict(zip(body[0].split()[2:], CORE_NETS))
    return {line.split()[0]: [nets.get(word, word) for word in line.split()[1:]]
            for line in body[1:] if line.strip() and line.split()[0][0] not in "*.+"}


def core_nets(core):
    # every signal net that mixer_core's blocks meet on
    nets = {word for words in core.values() for word in words[:-1]}
    return nets - {"vdd", "0"}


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

# The bench's own IF loads and RF coupling capacitors are the only ones allowed on the core's nets.
BENCH_CAPACITORS = {
    "noise.sp": {"ccrfp": ["rf_cp", "rfp", "1n"], "ccrfn": ["rf_cn", "rfn", "1n"],
                 "cifp": ["ifp", "0", "1p"], "cifn": ["ifn", "0", "1p"],
                 "ccifp": ["ifp", "if_acp", "1n"], "ccifn": ["ifn", "if_acn", "1n"]},
    "bias_track.sp": {"cifp": ["ifp", "0", "1p"], "cifn": ["ifn", "0", "1p"],
                      "ccifp": ["ifp", "if_acp", "1n"], "ccifn": ["ifn", "if_acn", "1n"]},
}


def test_mixer_core_holds_only_blocks():
    core = mixer_core()
    print(f"mixer_core elements: {sorted(core)}")
    assert core, "mixer_core holds no element"
    capacitors = sorted(name for name in core if name.startswith("c"))
    assert not capacitors, f"mixer_core holds capacitors {capacitors}, which its macro's LVS cannot match"
    assert all(name.startswith("x") for name in core), "mixer_core holds more than block instances"


@pytest.mark.parametrize("deck", sorted(JOINED))
def test_deck_joins_the_blocks_as_mixer_core(deck):
    core = mixer_core()
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    held = instances(lines, core)
    held = {name: [JOINED[deck].get(word, word) for word in words] for name, words in held.items()}
    print(f"{deck}: mixer_core has {len(core)} lines, the deck {len(held)}")
    assert held == core, f"{deck} and mixer_core join the blocks differently"
    assert instances(lines, AMMETERS[deck]) == AMMETERS[deck]


@pytest.mark.parametrize("deck", sorted(JOINED))
def test_deck_adds_no_capacitor_to_the_core(deck):
    nets = core_nets(mixer_core())
    lines = (ROOT / "benches" / deck).read_text().splitlines()

    # capacitors on any net of the joined blocks, ammeter nets named back
    loaded = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("c"):
            nodes = [JOINED[deck].get(word, word) for word in words[1:3]]
            if set(nodes) & nets:
                loaded[words[0]] = words[1:]
    print(f"{deck}: capacitors on the core's nets {sorted(loaded)}")

    extra = sorted(set(loaded) - set(BENCH_CAPACITORS[deck]))
    assert not extra, f"{deck} loads the joined blocks with {extra}, which mixer_core does not hold"
    assert loaded == BENCH_CAPACITORS[deck], f"{deck} changed its own IF or RF capacitors"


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


@pytest.mark.parametrize("level", ["rf_gate_loads.spice", "if_pin_loads.spice"])
def test_levels_hold_junctions_only(level):
    # the levels that the decks add model only what no layout holds, so a wire estimate there would be
    # counted again on the macro's extraction
    lines = [line.split() for line in (ROOT / "circuits" / level).read_text().lower().splitlines()]
    elements = [words[0] for words in lines if words and words[0][0] not in "*.+"]
    print(f"{level}: {elements}")
    assert elements and all(name.startswith("x") for name in elements)
    assert all("diode" in " ".join(words) for words in lines if words and words[0].startswith("x"))
