"""PENDING.md: every row has a check, every check runs, a met figure fails until removed."""
from estrel import pending


def test_every_row_runs_and_is_still_unmet():
    results = pending.evaluate()
    assert results, "PENDING.md has no rows; if everything is met, delete this test's premise"
    for row, status in results:
        assert status is not None, f"PENDING.md row {row['id']!r} has no check in estrel/pending.py"
        print(f"{row['id']:32s} target {row['target']:28s} measured {status.measured}")
        assert not status.met, f"{row['id']} is now met ({status.measured}): remove its row from PENDING.md"
        assert status.measured == row["measured"], (
            f"{row['id']}: PENDING.md says {row['measured']!r}, the check measures {status.measured!r}")


def test_every_check_has_a_row():
    ids = {r["id"] for r in pending.rows()}
    for cid, check in pending.CHECKS.items():
        if cid not in ids:
            assert check().met, f"{cid} is not met but has no row in PENDING.md"


def test_tiebreak_gate_turns_below_the_handicap():
    """Caught only below the 100 mV handicap CI drives, in the datasheet's value forms."""
    assert pending.tiebreak_caught("99.9") and pending.tiebreak_caught("-80")
    assert pending.tiebreak_caught("< -400")
    assert not pending.tiebreak_caught("100") and not pending.tiebreak_caught("> 600")
    assert not pending.tiebreak_caught(None) and not pending.tiebreak_caught("–")


def test_montecarlo_gate():
    row = "| Mismatch Monte Carlo {c} {t} C: wrong tie decisions | decisions | {w} of {n} | – | – |"
    good = "\n".join(row.format(c="tt_mm", t=t, w=0, n=240) for t in (-40, 27, 125))
    assert pending.montecarlo_clean(good)
    assert not pending.montecarlo_clean(good.replace("| 0 of 240 |", "| 1 of 240 |", 1))
    assert not pending.montecarlo_clean(good.replace("| 0 of 240 |", "| 0 of 0 |", 1))
    assert not pending.montecarlo_clean("\n".join(good.splitlines()[:2]))    # no 125 C
    assert not pending.montecarlo_clean("")


def test_sheet_value_reads_the_cells_column_past_the_unit():
    text = "| Figure | Unit | a | b |\n|---|---|---|---|\n| Tie margin, sum = T (x) | mV | 311 | – |"
    assert pending.sheet_value(text, "Tie margin, sum = T") == "311"
    assert pending.sheet_value(text, "Clock") is None


def test_pulse_window_gate_turns_at_zero_margin():
    """The pulse window is met only with both margins above zero, each side tried."""
    assert pending.window_met(0.1, 0.1)
    assert not pending.window_met(0.0, 5.0) and not pending.window_met(-0.1, 5.0)
    assert not pending.window_met(5.0, 0.0) and not pending.window_met(5.0, -0.1)
