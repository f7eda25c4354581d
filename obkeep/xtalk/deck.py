# Crosstalk deck

from dataclasses import dataclass

from . import XtalkError

MODES = ("pre", "cond", "keep")
MODE_NAMES = {"pre": "precharge", "cond": "evaluate, conducting", "keep": "evaluate, keeper only"}
POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")

# aggressor start, the watch after its edge, and the step ceiling
START = 1e-9
WATCH = 100e-9
MAX_STEP = 10e-9
# dyn step of the pfet current sweep, and the half spread of the square-law fit about eq. 3's gate drive
FIT_STEP = 0.02
FIT_SPREAD = 0.1
AC_FREQUENCY = 1e6
# C12 during the operating point and the small-signal measurements
C12_IDLE = 1e-21
TAG = "obkeep-xtalk"


@dataclass
class Victim:
    """One cell of a deck: its extracted ports, its clock and inputs, and the inputs high in the conducting mode."""
    name: str
    ports: list
    clock: str
    data: list
    conducting: list
    dynamic: str
    output: str
    netlist: str


@dataclass
class Search:
    c12: list
    low: float
    high: float
    steps: int
    survive_c12: float
    survive_edge: float


def number(value):
    return f"{value:.6g}"


def instance(prefix, mode):
    return f"x{prefix}{mode}"


def levels(victim, mode):
    """Input levels of a mode: precharge with every input low, evaluate with the conducting inputs, or all low."""
    clock = 0 if mode == "pre" else 1
    high = set(victim.conducting) if mode == "cond" else set()
    return {victim.clock: clock} | {pin: int(pin in high) for pin in victim.data}


def wiring(victim, levels_of, output):
    nets = []
    for port in victim.ports:
        if port in POWER:
            nets.append("vpwr")
        elif port in GROUND:
            nets.append("0")
        elif port == victim.output:
            nets.append(output)
        elif port in levels_of:
            nets.append("vpwr" if levels_of[port] else "0")
        else:
            raise XtalkError(f"{victim.name}: port {port} is no supply, input or output")
    return " ".join(nets)


def circuit(victims, vdd, load, header, search):
    """The netlist part: three mode instances of each cell with their aggressors, and two with dyn forced."""
    lines = [header] + [f'.include "{path}"' for path in dict.fromkeys(victim.netlist for victim in victims)]
    lines.append(f".param c12={number(C12_IDLE)}")
    lines.append(f".param " + " ".join(f"tf_c{n}{mode}={number(search.high)}" for n in range(len(victims)) for mode in MODES))
    lines.append(f"Vpwr vpwr 0 {number(vdd)}")
    for n, victim in enumerate(victims):
        prefix = f"c{n}"
        dyn = victim.dynamic
        lines.append(f"* {victim.name}")
        for mode in MODES:
            name = instance(prefix, mode)
            z = f"{prefix}{mode}_z"
            lines.append(f"{name} {wiring(victim, levels(victim, mode), z)} {victim.name}")
            lines.append(f"C{prefix}{mode}l {z} 0 {number(load)}")
            lines.append(f"C{prefix}{mode}x {name}.{dyn} {prefix}{mode}_agg {{c12}}")
            start, end = (0, vdd) if mode == "cond" else (vdd, 0)
            lines.append(f"V{prefix}{mode}a {prefix}{mode}_agg 0 pwl(0 {number(start)} {number(START)} {number(start)} "
                         f"{{{number(START)}+tf_{prefix}{mode}}} {number(end)})")
            lines.append(f"I{prefix}{mode} 0 {name}.{dyn} dc 0 ac 1")
        lines.append(f"I{prefix}z 0 {prefix}keep_z dc 0 ac 0")
        lines.append(f".nodeset v({instance(prefix, 'keep')}.{dyn})={number(vdd)}")

        # the output inverter with dyn forced, alone and with Z forced
        quiet = levels(victim, "keep")
        lines.append(f"x{prefix}sw {wiring(victim, quiet, f'{prefix}sw_z')} {victim.name}")
        lines.append(f"V{prefix}sw x{prefix}sw.{dyn} 0 dc {number(vdd)}")
        lines.append(f"x{prefix}bt {wiring(victim, quiet, f'{prefix}bt_z')} {victim.name}")
        lines.append(f"V{prefix}btd x{prefix}bt.{dyn} 0 dc {number(vdd)}")
        lines.append(f"V{prefix}btz {prefix}bt_z 0 dc 0")
    return lines


def measurements(victims, vdd):
    """Operating points, dyn's conductance and capacitance, the inverter's VIL, VIH and square-law fit."""
    lines = ["* operating points of the modes", "op"]
    for n, victim in enumerate(victims):
        for mode in MODES:
            name = instance(f"c{n}", mode)
            lines.append(f"echo \"{TAG} op c{n} {mode} $&v({name}.{victim.dynamic}) $&v(c{n}{mode}_z)\"")
    lines.append("destroy all")

    lines += ["* admittance of dyn in each mode", f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}"]
    for n, victim in enumerate(victims):
        for mode in MODES:
            name = instance(f"c{n}", mode)
            lines.append(f"let yr = real(1/v({name}.{victim.dynamic}))")
            lines.append(f"let yi = imag(1/v({name}.{victim.dynamic}))")
            lines.append(f"echo \"{TAG} dyn c{n} {mode} $&yr $&yi\"")
    lines.append("destroy all")

    lines.append("* admittance of Z with the keeper on")
    for n in range(len(victims)):
        for mode in MODES:
            lines.append(f"alter @ic{n}{mode}[acmag] = 0")
        lines.append(f"alter @ic{n}z[acmag] = 1")
    lines.append(f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}")
    for n in range(len(victims)):
        lines.append(f"let yi = imag(1/v(c{n}keep_z))")
        lines.append(f"echo \"{TAG} out c{n} $&yi\"")
    lines.append("destroy all")

    for n, victim in enumerate(victims):
        dyn = f"xc{n}sw.{victim.dynamic}"
        lines += [f"* transfer of the output inverter of {victim.name}", f"dc vc{n}sw 0 {number(vdd)} 1m",
                  f"let gain = deriv(v(c{n}sw_z))",
                  f"meas dc vil find v({dyn}) when gain=-1 cross=1",
                  f"meas dc vih find v({dyn}) when gain=-1 cross=2",
                  f"meas dc vm when v(c{n}sw_z)=v({dyn})",
                  f"echo \"{TAG} transfer c{n} $&vil $&vih $&vm\"", "destroy all"]

        lines += [f"* pfet current of the output inverter of {victim.name}, with Z held low",
                  f"dc vc{n}btd 0 {number(vdd)} {number(FIT_STEP)}",
                  f"let fit = abs(i(vc{n}btz))", f"echo \"{TAG} pfet c{n} $&fit\"", "destroy all"]
    return lines


def searches(victims, vdd, search):
    """The bisection of every mode of every cell in step, one C12 after another."""
    units = [(n, mode) for n in range(len(victims)) for mode in MODES]
    tags = {unit: f"c{unit[0]}{unit[1]}" for unit in units}
    rounds = search.steps + 3
    lines = [f"let half = {number(vdd / 2)}", f"foreach c12now {' '.join(number(value) for value in search.c12)}",
             "  alterparam c12 = $c12now"]
    for unit in units:
        tag = tags[unit]
        lines += [f"  let st_{tag} = 0", f"  let lo_{tag} = {number(search.low)}", f"  let hi_{tag} = {number(search.high)}",
                  f"  let nb_{tag} = 0", f"  let tr_{tag} = {number(search.high)}"]
    lines.append(f"  repeat {rounds}")

    # pick each unit's trial edge: the fast end, the slow end, ten times the slow end, or a geometric midpoint
    lines.append("    let busy = 0")
    lines.append(f"    let tl = {number(search.low)}")
    for unit in units:
        tag = tags[unit]
        lines += [f"    if st_{tag} = 0", f"      let tr_{tag} = lo_{tag}", "    end",
                  f"    if st_{tag} = 1", f"      let tr_{tag} = hi_{tag}", "    end",
                  f"    if st_{tag} = 2", f"      let tr_{tag} = {number(10 * search.high)}", "    end",
                  f"    if st_{tag} = 3", f"      let tr_{tag} = sqrt(lo_{tag}*hi_{tag})", "    end",
                  f"    if st_{tag} < 4", "      let busy = busy + 1", "    end",
                  f"    if tr_{tag} > tl", f"      let tl = tr_{tag}", "    end",
                  f"    alterparam tf_{tag} = $&tr_{tag}"]
    lines += ["    if busy > 0", "      reset", f"      let tstop = {number(START + WATCH)} + tl",
              f"      tran 1p $&tstop 0 {number(MAX_STEP)}"]

    # judge each unit and move its bracket
    for unit in units:
        n, mode = unit
        tag = tags[unit]
        if mode == "cond":
            measure, flipped = "min", f"zx_{tag} < half"
        else:
            measure, flipped = "max", f"zx_{tag} > half"
        where = f"c{n} {mode} $c12now"
        lines += [f"      if st_{tag} < 4",
                  f"        meas tran zx_{tag} {measure} v({tag}_z) from={number(START)} to=$&tstop",
                  f"        let fl_{tag} = 0",
                  f"        if {flipped}", f"          let fl_{tag} = 1", "        end",
                  f"        echo \"{TAG} trial {where} $&tr_{tag} $&fl_{tag}\"",
                  f"        if st_{tag} = 3",
                  f"          if fl_{tag} = 1", f"            let lo_{tag} = tr_{tag}", "          else",
                  f"            let hi_{tag} = tr_{tag}", "          end",
                  f"          let nb_{tag} = nb_{tag} + 1",
                  f"          if nb_{tag} >= {search.steps}", f"            let st_{tag} = 4",
                  f"            echo \"{TAG} boundary {where} found $&lo_{tag} $&hi_{tag}\"", "          end",
                  "        end",
                  f"        if st_{tag} = 2",
                  f"          if fl_{tag} = 1", f"            let st_{tag} = 4",
                  f"            echo \"{TAG} boundary {where} undecided $&tr_{tag} 0\"", "          else",
                  f"            let lo_{tag} = hi_{tag}", f"            let hi_{tag} = tr_{tag}", f"            let st_{tag} = 3",
                  "          end", "        end",
                  f"        if st_{tag} = 1",
                  f"          if fl_{tag} = 1", f"            let st_{tag} = 2", "          else",
                  f"            let st_{tag} = 3", "          end", "        end",
                  f"        if st_{tag} = 0",
                  f"          if fl_{tag} = 1", f"            let st_{tag} = 1", "          else",
                  f"            let st_{tag} = 4",
                  f"            echo \"{TAG} boundary {where} below $&lo_{tag} $&lo_{tag}\"", "          end", "        end",
                  "      end"]
    lines += ["      destroy all", "    end", "  end", "end"]
    return lines


def survival(victims, search):
    """One run at the survival row's C12 and edge, every mode at once."""
    units = [(n, mode) for n in range(len(victims)) for mode in MODES]
    lines = [f"* survival at C12 = {number(search.survive_c12)} F and a {number(search.survive_edge)} s edge",
             f"alterparam c12 = {number(search.survive_c12)}"]
    lines += [f"alterparam tf_c{n}{mode} = {number(search.survive_edge)}" for n, mode in units]
    stop = START + search.survive_edge + WATCH
    lines += ["reset", f"tran 1p {number(stop)} 0 {number(MAX_STEP)}"]
    for n, mode in units:
        tag = f"c{n}{mode}"
        measure, flipped = ("min", f"zx < half") if mode == "cond" else ("max", f"zx > half")
        lines += [f"meas tran zx {measure} v({tag}_z) from={number(START)} to={number(stop)}", "let fl = 0",
                  f"if {flipped}", "  let fl = 1", "end", f"echo \"{TAG} survive c{n} {mode} $&zx $&fl\""]
    lines.append("destroy all")
    return lines


def deck(victims, vdd, load, header, search, title):
    """The whole deck: netlist, then measurements, bisections and the survival run in one .control block."""
    if search.steps < 1:
        raise XtalkError("the bisection needs at least one step")
    lines = [f"* {title}"] + circuit(victims, vdd, load, header, search)
    lines += [".control", "set num_threads=1", "option reltol=1e-4"]
    lines += measurements(victims, vdd)
    lines += searches(victims, vdd, search)
    lines += survival(victims, search)
    lines += [f"echo \"{TAG} done\"", ".endc", ".end", ""]
    return "\n".join(lines)
