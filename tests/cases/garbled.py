import argparse
import random
import sys

SEED = 7


def random_bytes(target, size=4096, seed=SEED):
    generator = random.Random(seed)
    with open(target, "wb") as handle:
        handle.write(bytes(generator.randrange(256) for _ in range(size)))
    return target


def truncated(source, target):
    with open(source, "rb") as handle:
        data = handle.read()
    with open(target, "wb") as handle:
        handle.write(data[: len(data) // 2])
    return target


def main():
    parser = argparse.ArgumentParser(description="Write an unreadable GDS.")
    parser.add_argument("target")
    parser.add_argument("--truncate", metavar="SOURCE", help="write the first half of SOURCE instead")
    args = parser.parse_args()
    if args.truncate:
        truncated(args.truncate, args.target)
    else:
        random_bytes(args.target)


if __name__ == "__main__":
    sys.exit(main())
