def test_loop_latency_from_din_to_pi_q(icarus):
    # the words hold 7, 8 and 8 early votes, which take the accumulator to 1792, 3868 and 5976
    # against the step at 4096, so the change follows the third word by the pipeline alone
    text = icarus.run("tb_latency.sv", "tb_latency")
    found = icarus.figures(text, ["first_edge", "change_edge", "ck1g_cycles"])
    first, change = int(found["first_edge"][0]), int(found["change_edge"][0])
    assert change > first
    third_word = first + 4
    pipeline = (change - third_word) / 2
    assert pipeline == 3.0
    assert (change - first) / 2 < 8
