"""The layout cache's key (axtrode/layout/blocks._source_hash): a composite (column, front-end)
draws the pixel and the buffer from their sizes, so a change of either's rendered netlist must
change the composite's key, even when the composite's own netlist text is the same (issue 43: a
sizing change left a stale column in build/layout/.cache and a fresh clone's column failed)."""
from axtrode import netlist
from axtrode.layout import blocks


def test_a_sub_block_change_changes_every_composites_key(monkeypatch):
    real = netlist.text_of
    keys = {c: blocks._source_hash(c, "* same top text") for c in blocks.CACHED_COMPOSITES}
    for sub in ("isfet_pixel", "classab_buffer"):
        monkeypatch.setattr(netlist, "text_of", lambda c, sub=sub: real(c) + ("* changed\n" if c == sub else ""))
        for c in blocks.CACHED_COMPOSITES:
            assert blocks._source_hash(c, "* same top text") != keys[c], (c, sub)
    monkeypatch.setattr(netlist, "text_of", real)
    assert {c: blocks._source_hash(c, "* same top text") for c in blocks.CACHED_COMPOSITES} == keys


def test_a_leaf_blocks_key_does_not_read_other_blocks(monkeypatch):
    real = netlist.text_of
    key = blocks._source_hash("isfet_pixel", "* pixel text")
    monkeypatch.setattr(netlist, "text_of", lambda c: real(c) + "* changed\n")
    assert blocks._source_hash("isfet_pixel", "* pixel text") == key
