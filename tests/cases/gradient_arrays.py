import argparse
import string
import sys

import unit_grid
from pair_variants import derive

DUMMY = "D"
LETTERS = [letter for letter in string.ascii_letters if letter != DUMMY]


def parse_groups(text):
    words = text.split()
    return [(name, int(weight)) for name, weight in zip(words[::2], words[1::2])]


def fill_rows(groups, rows, columns):
    """Owner of every place, counted in row order from the lower left.

    Pairs are taken in row order from the lower left and filled group after
    group, each mirrored through the centre, with the odd group on the
    centre: the row-order assignment of rdp::unit_array.
    """
    count = rows * columns
    owner = [None] * count
    index = 0
    for name, weight in groups:
        if weight % 2:
            owner[(count - 1) // 2] = name
        for _ in range(weight // 2):
            owner[index] = name
            owner[count - 1 - index] = name
            index += 1
    return owner


def rename_labels(names):
    def operation(layout, top):
        for layer_index in layout.layer_indexes():
            for shape in top.shapes(layer_index).each():
                if shape.is_text() and shape.text_string in names:
                    shape.text_string = names[shape.text_string]
    return operation


# unit_grid takes one letter a group and D for a dummy, so every group is
# drawn under a letter of its own and its label renamed afterwards.
def draw(device_gds, target, places, name="rdp_gradient_grid"):
    """Draw the active places, rows from the top, inside a ring of dummies."""
    groups = list(dict.fromkeys(group for row in places for group in row))
    letters = dict(zip(groups, LETTERS))
    width = len(places[0]) + 2
    plan = [DUMMY * width]
    plan += [DUMMY + "".join(letters[group] for group in row) + DUMMY for row in places]
    plan += [DUMMY * width]
    unit_grid.draw(device_gds, target, plan, name=name)
    return derive(target, target, rename_labels({letter: group for group, letter in letters.items()}))


def draw_rows(device_gds, target, groups, rows, columns, name="rdp_gradient_rows"):
    owner = fill_rows(groups, rows, columns)
    places = [owner[r * columns:(r + 1) * columns] for r in reversed(range(rows))]
    return draw(device_gds, target, places, name)


def main():
    parser = argparse.ArgumentParser(description="Draw a unit array in the row-order assignment.")
    parser.add_argument("device_gds", help="a generated unit array GDS that holds both unit cells")
    parser.add_argument("target")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--groups", required=True, help='names and weights, e.g. "A 4 B 4 C 1"')
    args = parser.parse_args()
    draw_rows(args.device_gds, args.target, parse_groups(args.groups), args.rows, args.columns)


if __name__ == "__main__":
    sys.exit(main())
