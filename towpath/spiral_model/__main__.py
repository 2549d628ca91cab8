import argparse

from towpath.spiral_model.library import LIB, write_lib


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towpath.spiral_model")
    parser.add_argument("--out", default=str(LIB))
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    path, factors = write_lib(args.out, args.kit)
    print(f"{path}: kself = {factors[0]:.6f}, kmutual = {factors[1]:.6f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
