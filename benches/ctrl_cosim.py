"""The controller RTL as an ngspice subcircuit, through d_cosim and Icarus."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
VVP = ROOT / "build" / "rtl" / "fostile_ctrl.vvp"

# port order and widths of module fostile_ctrl
INPUTS = [("clk_ref", 1), ("rst_n", 1), ("early", 1), ("up", 1), ("dn", 1), ("n_cfg", 4),
          ("band_cfg", 4), ("fine_cfg", 10), ("prop_sel_cfg", 3), ("hold_cfg", 1), ("en_cfg", 1)]
OUTPUTS = [("band_t", 15), ("fine", 10), ("prop_sel", 3), ("n", 4), ("pfd_en", 1),
           ("hold", 1), ("holdb", 1), ("word", 10), ("acquire", 1)]


class CosimError(RuntimeError):
    pass


def bits(ports, order):
    """Node names of a port list, buses LSB first or MSB first."""
    names = []
    for name, width in ports:
        if width == 1:
            names.append(name)
        else:
            index = range(width) if order == "lsb" else range(width - 1, -1, -1)
            names += ["%s%d" % (name, i) for i in index]
    return names


def rtl_sources(folder=RTL):
    """RTL files in compile order, packages first, because Icarus needs a package ahead of
    the modules that import it."""
    return sorted(pathlib.Path(folder).glob("*.sv"),
                  key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def vvp_image(path=VVP):
    """The compiled controller, refused when missing or older than any RTL file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CosimError("%s missing: run make rtl" % path)
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError("no RTL in %s" % RTL)
    newest = max(source.stat().st_mtime for source in sources)
    if path.stat().st_mtime < newest:
        raise CosimError("%s is older than the RTL: run make rtl" % path)
    return path.resolve()


def subcircuit(image, run_folder, name="fostile_ctrl", output_ohms=1000.0, edge=80e-12,
               logic_delay=100e-12):
    """Subcircuit text: analog ports, buses LSB first, after vdd and vss.

    The image is named relative to the folder that ngspice runs in.
    """
    image = os.path.relpath(pathlib.Path(image).resolve(), pathlib.Path(run_folder).resolve())
    # ngspice lowercases sim_args, quotes or not, and then runs with no controller at all
    if image != image.lower() or '"' in image or " " in image:
        raise CosimError("d_cosim cannot open %s from %s: ngspice lowercases the path"
                         % (image, run_folder))
    inputs = bits(INPUTS, "lsb")
    outputs = bits(OUTPUTS, "lsb")
    lines = ["* %s" % name,
             ".subckt %s vdd vss" % name]
    ports = inputs + outputs
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))

    lines.append("")
    lines.append("* input thresholds at half supply, no band of unknown state")
    for node in inputs:
        lines.append("a_in_%s [%%vd(%s vss)] [d_%s] logic_in" % (node, node, node))
    lines.append(".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}"
                 " rise_delay=1p fall_delay=1p")

    lines.append("")
    lines.append("* vectors MSB first, in the module's port order")
    vector_in = " ".join("d_" + node for node in bits(INPUTS, "msb"))
    vector_out = " ".join("d_" + node for node in bits(OUTPUTS, "msb"))
    lines.append("a_logic [ %s ]" % vector_in)
    lines.append("+ [ %s ] logic_rtl" % vector_out)
    lines.append('.model logic_rtl d_cosim simulation="ivlng" sim_args=["%s"] delay=%g'
                 % (image, logic_delay))

    lines.append("")
    lines.append("* output drivers")
    for node in outputs:
        lines.append("a_out_%s [d_%s] [drive_%s] logic_out" % (node, node, node))
        lines.append("r_out_%s drive_%s %s %g" % (node, node, node, output_ohms))
    lines.append(".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
                 " t_rise=%g t_fall=%g" % (edge, edge))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def instance(name, connections, cell="fostile_ctrl"):
    """Instance line; connections maps every port (vdd, vss and each bit) to a node."""
    ports = ["vdd", "vss"] + bits(INPUTS, "lsb") + bits(OUTPUTS, "lsb")
    missing = [port for port in ports if port not in connections]
    extra = [port for port in connections if port not in ports]
    if missing or extra:
        raise CosimError("instance %s: missing %s, unknown %s" % (name, missing, extra))
    nodes = [connections[port] for port in ports]
    lines = ["x%s" % name]
    for start in range(0, len(nodes), 12):
        lines.append("+ " + " ".join(nodes[start:start + 12]))
    lines[-1] += " " + cell
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the d_cosim wrapper of the controller")
    parser.add_argument("--vvp", default=str(VVP))
    parser.add_argument("--output", default="-")
    parser.add_argument("--run-folder", default=".", help="folder that ngspice will run in")
    args = parser.parse_args()
    try:
        text = subcircuit(vvp_image(args.vvp), args.run_folder)
    except CosimError as error:
        print(error, file=sys.stderr)
        return 1
    if args.output == "-":
        sys.stdout.write(text)
    else:
        pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
