import pytest

from laokeen import pklaw


def test_with_gear_sets_the_option_ahead_of_the_transient():
    deck = "* title\nv1 a 0 1\n.tran 5e-12 2e-9\n.control\nrun\n.endc\n.end\n"
    lines = pklaw.with_gear(deck).splitlines()
    assert lines.index(".option method=gear") == lines.index(".tran 5e-12 2e-9") - 1
    assert lines[0] == "* title"
    assert lines.count(".option method=gear") == 1


def test_with_gear_refuses_a_deck_without_one_transient():
    with pytest.raises(ValueError):
        pklaw.with_gear("* title\nv1 a 0 1\n.end\n")
    with pytest.raises(ValueError):
        pklaw.with_gear("* title\n.tran 1p 1n\n.tran 1p 2n\n.end\n")


def test_setup_reruns_with_gear_only_on_a_stalled_step(tmp_path, monkeypatch):
    calls = []

    def fake_run(folder, name, text, env=None):
        calls.append(text)
        if ".option method=gear" not in text:
            raise RuntimeError(f"ngspice failed in {name}.sp: Timestep too small")
        return "log", 1.5

    monkeypatch.setattr(pklaw.ngspice, "run", fake_run)
    setup = pklaw.Setup(tmp_path / "h", tmp_path / "n", tmp_path, "ff", 0.735)
    assert setup.ngspice("deck", "* t\n.tran 1p 1n\n.end\n") == "log"
    assert setup.gear_reruns == 1 and setup.cpu == 1.5 and len(calls) == 2


def test_setup_passes_other_failures_on(tmp_path, monkeypatch):
    def fake_run(folder, name, text, env=None):
        raise RuntimeError("ngspice failed in deck.sp: singular matrix")

    monkeypatch.setattr(pklaw.ngspice, "run", fake_run)
    setup = pklaw.Setup(tmp_path / "h", tmp_path / "n", tmp_path, "ff", 0.735)
    with pytest.raises(RuntimeError, match="singular"):
        setup.ngspice("deck", "* t\n.tran 1p 1n\n.end\n")
    assert setup.gear_reruns == 0
