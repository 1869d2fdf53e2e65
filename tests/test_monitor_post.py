"""The monitor bench's reading and error from counts and the deck's log, with a short Icarus run."""
import pytest

import monitor_post as post

N_VALUES = post.N_VALUES


def deck_log(period_scale=1.0, skip=None, extra=""):
    lines = ["Circuit: * run at tt, 1.8 v, 27 c"]
    for n in N_VALUES:
        figures = {"mon_period_ns": 16 / (n * 0.05) * period_scale, "mon_ratio": 16,
                   "mon_runts": 0, "mon_phase_dev": 0.0004}
        for name, value in figures.items():
            if f"{name}_n{n}" != skip:
                lines.append(f"{name}_n{n} = {value:.6g}")
    return "\n".join(lines) + "\n" + extra


def test_reading_and_known_error():
    assert post.reading_hz(192) == pytest.approx(600e6)
    assert post.error_pct(12, 192) == 0
    assert post.error_pct(12, 193) == pytest.approx(100 / 192)
    assert post.error_pct(20, 316) == pytest.approx(1.25)


def test_worst_of_unequal_values_in_both_orders():
    low = {12: [192, 190], 20: [320, 321]}
    high = {20: [321, 320], 12: [190, 192]}
    assert post.worst_error_pct(low) == pytest.approx(200 / 192)
    assert post.worst_error_pct(high) == pytest.approx(200 / 192)


def test_no_counts_fail():
    with pytest.raises(post.PostError):
        post.worst_error_pct({})
    with pytest.raises(post.PostError):
        post.worst_error_pct({12: [192], 14: []})


def test_deck_log_read():
    deck = post.parse_deck(deck_log())
    assert sorted(deck) == list(N_VALUES)
    assert deck[16]["mon_period_ns"] == pytest.approx(20.0)
    post.check_divide(deck)


@pytest.mark.parametrize("text", [
    deck_log(skip="mon_period_ns_n18"),
    deck_log(skip="mon_ratio_n12"),
    deck_log(extra="mon_period_ns_n14 = 22.857\n"),
    deck_log(extra="mon_period_ns_n16 = nan\n"),
    deck_log(extra="mon_period_ns_n16 26.6\n"),
    deck_log(extra="mon_period_ns_n13 = 24.6\n"),
    "",
])
def test_missing_or_garbled_deck_log_fails(text):
    with pytest.raises(post.PostError):
        post.parse_deck(text)


def test_wrong_divide_fails():
    deck = post.parse_deck(deck_log().replace("mon_ratio_n14 = 16", "mon_ratio_n14 = 15"))
    with pytest.raises(post.PostError):
        post.check_divide(deck)


def test_testbench_output_read():
    rows = post.parse_testbench("phase 0 count 192 wrong 0 stuck 0\n"
                                "phase 1 count 193 wrong 0 stuck 0\ndone 2\n", 2)
    assert rows == [(192, 0, 0), (193, 0, 0)]
    for text in ("phase 0 count 192 wrong 0 stuck 0\ndone 2\n",
                 "phase 0 count x wrong x stuck x\nphase 1 count 192 wrong 0 stuck 0\ndone 2\n",
                 "phase 0 count 192 wrong 0 stuck 0\nphase 1 count 192 wrong 0 stuck 0\n",
                 "phase 0 count 192 wrong 0 stuck 0\nphase 1 count 192 wrong 0 stuck 0\ndone 2\nVCD info\n"):
        with pytest.raises(post.PostError):
            post.parse_testbench(text, 2)


def test_post_without_log_fails(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path)]) == 1
    assert "error_pct" not in capsys.readouterr().out


def test_rtl_counts_at_true_and_slow_periods(tmp_path):
    image = post.compile_testbench(tmp_path)
    true_rows = post.run_testbench(image, 16 / (12 * 0.05), 6, 4)
    assert all(abs(count - 192) <= 1 and not wrong for count, wrong, _ in true_rows)
    slow_rows = post.run_testbench(image, 16 / (12 * 0.05) * 1.03, 6, 2)
    assert all(count in (186, 187) and wrong for count, wrong, _ in slow_rows)
