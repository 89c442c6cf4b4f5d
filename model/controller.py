"""Sub-range rules of the controller, for predicting which conversions a reading runs."""


def reading(count_in, table, start="M", first=True):
    """Conversions of one reading as a list of (range, count), and the range the next reading uses.

    count_in(range_name) gives the count of a conversion in that sub-range.
    """
    names = ("L", "M", "H")
    index = names.index(start)
    conversions = []
    repeats = 0
    first_repeat_spent = False
    while True:
        subrange = table.ranges[index]
        count = count_in(subrange.name)
        conversions.append((subrange.name, count))
        below_window = count < table.window_low
        above_window = count > table.window_high
        outside = below_window or above_window
        off_scale = (below_window and index == 0) or (above_window and index == 2)
        below_core = count < subrange.core_low
        above_core = count > subrange.core_high
        toward = index - 1 if (below_window or below_core) else index + 1
        if outside and not off_scale and repeats < 2:
            index, repeats = toward, repeats + 1
            continue
        if (not outside and first and not first_repeat_spent and index == 1
                and (below_core or above_core)):
            index, repeats, first_repeat_spent = toward, repeats + 1, True
            continue
        following = index
        if not outside and below_core and index > 0:
            following = index - 1
        if not outside and above_core and index < 2:
            following = index + 1
        return conversions, names[following], outside
