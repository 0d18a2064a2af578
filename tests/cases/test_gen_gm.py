import pytest

from cells import gen_gm

SOURCE = (gen_gm.CELLS / "gm_cell.spice").read_text()


def widths(text):
    found = {}
    for line in text.splitlines():
        if line.upper().startswith("X"):
            found[line.split()[0]] = float(gen_gm.parameters(line)["w"])
    return found


def test_scale_moves_every_device():
    base = widths(SOURCE)
    scaled = widths(gen_gm.scaled_cell(SOURCE, "gm_twice", 2.0))
    for name, width in base.items():
        assert scaled[name] == pytest.approx(2 * width, rel=0.02)


INPUTS = {"pair_width": 0.5, "degeneration_width": 0.25, "degeneration_length": 0.7}


def test_inputs_resize_only_the_pair_and_the_degeneration():
    base = widths(SOURCE)
    text = gen_gm.scaled_cell(SOURCE, "gm_test", 2.0, INPUTS)
    scaled = widths(text)
    for name in ("XMP", "XMN"):
        assert scaled[name] == pytest.approx(base[name], rel=0.02)
    for name in ("XMDP", "XMDN"):
        assert scaled[name] == pytest.approx(0.5 * base[name], rel=0.02)
    for name in ("XMTP", "XMTN", "XMLP", "XMLN"):
        assert scaled[name] == pytest.approx(2 * base[name], rel=0.02)
    lengths = {line.split()[0]: gen_gm.parameters(line)["l"]
               for line in text.splitlines() if line.upper().startswith("X")}
    assert float(lengths["XMDP"]) == pytest.approx(0.7)
    assert float(lengths["XMP"]) == pytest.approx(0.5)


def test_degeneration_devices_are_the_ones_between_the_sources():
    lines = [line for line in SOURCE.splitlines() if line.upper().startswith("X")]
    picked = sorted(line.split()[0] for line in lines if gen_gm.degeneration_device(line))
    assert picked == ["XMDN", "XMDP"]


def test_target_without_its_degeneration_is_refused(tmp_path, monkeypatch):
    targets = tmp_path / "cell_targets.json"
    targets.write_text('{"gm_in": {"scale": 2.0, "pair_width": 0.7}, "gm_half": 0.5, '
                       '"gm_damp1": 0.4, "gm_damp2": 0.4}')
    monkeypatch.setattr(gen_gm, "TARGETS", targets)
    monkeypatch.setattr(gen_gm, "CELLS", tmp_path)
    (tmp_path / "gm_cell.spice").write_text(SOURCE)
    with pytest.raises(KeyError):
        gen_gm.main()
