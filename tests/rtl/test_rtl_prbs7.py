def check(icarus, *plusargs):
    text = icarus.run("tb_prbs7.sv", "tb_prbs7", plusargs)
    found = icarus.figures(text, ["count", "count_middle", "flagged", "cleared"])
    return {name: int(values[-1]) for name, values in found.items()}


def test_clean_sequence_counts_nothing(icarus):
    result = check(icarus)
    assert result["count"] == 0 and result["flagged"] == 0


def test_one_flipped_bit_counts_three(icarus):
    # the bit itself, then the two predictions that use it, 6 and 7 bits later
    result = check(icarus, "flip_word=50", "flip_bit=3")
    assert result["count"] == 3 and result["count_middle"] == 3
    assert result["flagged"] == 1
    assert result["cleared"] == 0


def test_flip_across_a_word_edge(icarus):
    # bit 15 of one word is predicted into bits 5 and 6 of the next
    result = check(icarus, "flip_word=50", "flip_bit=15", "second_word=120", "second_bit=0")
    assert result["count_middle"] == 3 and result["count"] == 6
    assert result["flagged"] == 3


def test_errors_before_the_enable_are_not_counted(icarus):
    result = check(icarus, "flip_word=1", "flip_bit=4")
    assert result["count"] == 0
