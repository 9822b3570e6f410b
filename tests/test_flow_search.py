from flow_search import probes


def rows(met, failed):
    return ([{"period": period, "met": True} for period in met]
            + [{"period": period, "met": False} for period in failed])


def test_probes_split_the_bracket():
    assert probes(rows([150, 160], [140]), 140, 160, 3) == [142, 145, 148]


def test_probes_ignore_order_of_results():
    results = rows([160, 150], [140])
    assert probes(results[::-1], 140, 160, 3) == [142, 145, 148]


def test_no_probes_below_the_first_round():
    assert probes(rows([140, 150, 160], []), 140, 160, 3) == []


def test_probes_above_when_none_met():
    assert probes(rows([], [140, 150, 160]), 100, 200, 3) == [170, 180, 190]
