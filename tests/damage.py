# ------------------------------------------------------------------------
# damage.py  Broken Liberty texts for the writers' tests
# ------------------------------------------------------------------------


def cut_short(text):
    return text[:text.index("timing_type : hold_falling;")]


def drop_hold_fall(text):
    hold = text.index("timing_type : hold_falling;")
    start = text.index("fall_constraint", hold)
    end = text.index("}", start) + 1
    return text[:start] + text[end:]
