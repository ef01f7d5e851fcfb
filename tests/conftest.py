import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PAIR = "renumbered_swpair.spice"


def copy_case(folder, deck, edits=(), name=None):
    """Copy a case deck and the extracted pair it includes into folder, each (old, new) edit applied once."""
    texts = {}
    for file in (deck, PAIR):
        with open(os.path.join(CASES, file)) as handle:
            texts[file] = handle.read()
    for old, new in edits:
        holders = [file for file, text in texts.items() if old in text]
        assert len(holders) == 1, f"{old!r} is not in exactly one case file"
        texts[holders[0]] = texts[holders[0]].replace(old, new, 1)
    for file, text in texts.items():
        with open(os.path.join(folder, name if name and file == deck else file), "w") as handle:
            handle.write(text)
    return os.path.join(folder, name or deck)
