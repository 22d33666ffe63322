"""scripts/window_nodesets.py's pure parts against known answers."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("window_nodesets",
                                              ROOT / "scripts" / "window_nodesets.py")
window_nodesets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window_nodesets)


def test_choose_nests_over_the_parameters():
    options = [({"pair": 13, "code": 0}, 0.5), ({"pair": 13, "code": 3}, 0.25),
               ({"pair": 23, "code": 0}, 0.75), ({"pair": 23, "code": 3}, 1.0)]
    text = window_nodesets.choose(options, ["pair", "code"])
    assert text == "(pair == 13 ? (code == 0 ? 0.5 : 0.25) : (code == 0 ? 0.75 : 1))"


def test_choose_skips_a_parameter_with_one_value():
    options = [({"code": 0}, 0.5), ({"code": 3}, 0.25)]
    assert window_nodesets.choose(options, ["code"]) == "(code == 0 ? 0.5 : 0.25)"
    assert window_nodesets.choose([({"code": 0}, 1.5)], ["code"]) == "1.5"


def test_deck_drops_control_guesses_and_saves(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "w.sp").write_text(
        "* a bench\n.include fixture.sp\n.param code=0\nv1 a 0 1\n.save v(a)\n"
        ".nodeset v(a)=1\n.include w_nodesets.sp\n.control\ntran 1u 2u\n.endc\n.end\n")
    monkeypatch.setattr(window_nodesets, "ROOT", tmp_path)
    monkeypatch.setattr(window_nodesets, "header", lambda corner: "* header")
    text = window_nodesets.deck("w", {"name": "c"}, {"code": 3})
    assert "tran 1u" not in text and "w_nodesets.sp" not in text and ".save" not in text
    assert f".include {benches / 'fixture.sp'}" in text
    assert ".param code=3" in text and ".param code=0" not in text
    assert text.count(".control") == 1 and "print all" in text
    assert window_nodesets.own_nodesets("w") == {"a"}


def test_committed_guesses_name_their_generator():
    for bench in window_nodesets.BENCHES:
        text = (ROOT / "benches" / f"{bench}_nodesets.sp").read_text()
        assert "typed out by" in text and "scripts/window_nodesets.py" in text
        assert f".include {bench}_nodesets.sp" in (ROOT / "benches" / f"{bench}.sp").read_text()
