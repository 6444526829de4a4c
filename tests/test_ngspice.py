# ngspice runner failures

import pytest

from kopath.ngspice import NgspiceError, run_deck

CLEAN = """* divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 1k
.control
op
wrdata out.txt v(b)
quit
.endc
.end
"""


def test_a_clean_deck_writes_its_output(tmp_path):
    log = run_deck(CLEAN, tmp_path, "clean", ["out.txt"])
    assert log.is_file()
    assert float((tmp_path / "out.txt").read_text().split()[-1]) == pytest.approx(0.9)


def test_an_unknown_subcircuit_fails_and_names_the_log(tmp_path):
    deck = CLEAN.replace("r2 b 0 1k", "x2 b 0 nokit_divider")
    with pytest.raises(NgspiceError) as caught:
        run_deck(deck, tmp_path, "unknown", ["out.txt"])
    assert caught.value.log == tmp_path / "unknown.log"
    assert "unknown.log" in str(caught.value)


def test_an_ignored_line_fails(tmp_path):
    deck = CLEAN.replace("r2 b 0 1k", "r2 b 0 1k\nr3 b 0")
    with pytest.raises(NgspiceError, match="not a valid"):
        run_deck(deck, tmp_path, "ignored", ["out.txt"])


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(NgspiceError, match="left no missing.txt"):
        run_deck(CLEAN, tmp_path, "missing", ["out.txt", "missing.txt"])


def test_a_stale_output_is_removed_before_the_run(tmp_path):
    (tmp_path / "old.txt").write_text("1 2\n")
    with pytest.raises(NgspiceError, match="left no old.txt"):
        run_deck(CLEAN, tmp_path, "stale", ["old.txt"])


# A failed .meas, which a session that measures again allows, and nothing else

MEASURED = """* rc edge
v1 a 0 pwl(0 0 10p 1.8)
r1 a b 1k
c1 b 0 10f
.control
tran 1p {stop}
meas tran late trig v(b) val=0.9 rise=1 targ v(b) val=1.7 rise=last
write out.raw v(b)
quit
.endc
.end
"""


def test_a_failed_meas_is_allowed_only_where_asked(tmp_path):
    from kopath.transient import MEAS_FAILURES

    deck = MEASURED.format(stop="20p")
    with pytest.raises(NgspiceError, match="failed"):
        run_deck(deck, tmp_path / "strict", "meas", ["out.raw"])
    log = run_deck(deck, tmp_path / "allowed", "meas", ["out.raw"], allowed=MEAS_FAILURES)
    assert not any(line.startswith("late") for line in log.read_text().splitlines())
    # a long enough run measures
    log = run_deck(MEASURED.format(stop="100p"), tmp_path / "long", "meas", ["out.raw"], allowed=MEAS_FAILURES)
    assert any(line.startswith("late") for line in log.read_text().splitlines())


def test_an_allowed_meas_failure_leaves_every_other_error(tmp_path):
    from kopath.transient import MEAS_FAILURES

    deck = MEASURED.format(stop="20p").replace("r1 a b 1k", "r1 a b 1k\nx2 b 0 nokit_divider")
    with pytest.raises(NgspiceError, match="unknown subckt"):
        run_deck(deck, tmp_path, "meas", ["out.raw"], allowed=MEAS_FAILURES)
