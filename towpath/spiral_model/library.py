import math
import re
from pathlib import Path

import numpy as np

from towpath.cell import _atomic
from towpath.spiral_model.geometry import OCTAGON, SpiralError
from towpath.spiral_model.inductance import AGM_STEPS, GMD_FACTOR, MAX_TURNS, fit_factors
from towpath.spiral_model.resistance import TOPVIA2, ladder_fractions
from towpath.spiral_model.stack import EPS0, MU0, STACK, TEMPERATURE_COEFFICIENT, load_stack

LIB = Path("models/inductor2.lib")
ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python -m towpath.spiral_model (make models)"


def _number(value):
    return f"{value:.10g}"


def lib_text(stack, factors):
    """models/inductor2.lib: the same formulas as model() and Lead.elements(), as .param expressions."""
    thickness2 = stack.thickness_um["TopMetal2"]
    thickness1 = stack.thickness_um["TopMetal1"]
    height2 = STACK["height_um"]["TopMetal2"]
    height1 = STACK["height_um"]["TopMetal1"]
    gap_tm1 = height2 - height1 - thickness1
    fractions = ladder_fractions()
    centres = np.cumsum(fractions) - fractions / 2
    constants = {
        "mu0": MU0, "eps_ox": EPS0 * STACK["oxide_er"], "eps_si": EPS0 * STACK["silicon_er"], "oct": OCTAGON,
        "pi_": math.pi, "gmd_k": GMD_FACTOR, "t2": thickness2, "t1": thickness1, "h2": height2, "h1": height1,
        "hx": gap_tm1, "rsh2": stack.sheet_ohm["TopMetal2"], "rsh1": stack.sheet_ohm["TopMetal1"],
        "rvia": stack.topvia2_ohm, "epi": STACK["epi_um"] * 1e-6, "sig_epi": STACK["epi_s_per_m"],
        "sig_bulk": STACK["bulk_s_per_m"], "tcm2": TEMPERATURE_COEFFICIENT["TopMetal2"],
        "tcm1": TEMPERATURE_COEFFICIENT["TopMetal1"],
    }
    lines = [
        f"* models/inductor2.lib, written by {GENERATOR}; edit the generator, not this file",
        "",
        ".subckt inductor2 la lb sub w=8u s=2.5u d=100u nr_r=2 csub=1 rser=1 rscale=1 lext=0",
        ".param " + " ".join(f"{name}={_number(value)}" for name, value in constants.items()),
        f".param kself={_number(factors[0])} kmutual={_number(factors[1])}",
        ".param wu={w*1e6} su={s*1e6} du={d*1e6} n={nr_r}",
        ".param outer={du+2*n*wu+2*(n-1)*su}",
        ".param track={oct*(n*(du+wu)+n*(n-1)*(wu+su))}",
        "",
        "* INDUCTANCE",
        ".param gmd={gmd_k*(wu+t2)*1e-6}",
    ]
    for k in range(MAX_TURNS):
        lines.append(f".param r{k}={{oct*(du+wu+{2 * k}*(wu+su))*1e-6/(2*pi_)}} f{k}={{min(max(n-{k},0),1)}}")
    own = "+".join(f"f{k}*r{k}*(ln(8*r{k}/gmd)-2)" for k in range(MAX_TURNS))
    lines.append(f".param l_own={{mu0*({own})}}")
    pairs = []
    for i in range(MAX_TURNS):
        for j in range(i + 1, MAX_TURNS):
            tag = f"{i}{j}"
            lines.append(f".param k{tag}={{sqrt(4*r{i}*r{j})/(r{i}+r{j})}}")
            lines.append(f".param a{tag}_0=1 b{tag}_0={{sqrt(1-k{tag}*k{tag})}} s{tag}_0={{0.5*k{tag}*k{tag}}}")
            for step in range(1, AGM_STEPS + 1):
                previous = f"{tag}_{step - 1}"
                lines.append(
                    f".param a{tag}_{step}={{(a{previous}+b{previous})/2}} b{tag}_{step}={{sqrt(a{previous}*b{previous})}}"
                    f" s{tag}_{step}={{s{previous}+{2 ** (step - 1)}*(a{previous}-b{previous})*(a{previous}-b{previous})/4}}")
            last = f"{tag}_{AGM_STEPS}"
            lines.append(f".param kk{tag}={{pi_/(2*a{last})}} ee{tag}={{kk{tag}*(1-s{last})}}")
            lines.append(f".param m{tag}={{mu0*sqrt(r{i}*r{j})*((2/k{tag}-k{tag})*kk{tag}-2/k{tag}*ee{tag})}}")
            pairs.append(f"f{j}*m{tag}")
    lines.append(f".param lshared={{2*({'+'.join(pairs)})}}")
    lines += ["", "* SKIN LADDER", ".param rdc={rscale*rser*rsh2*track/wu}"]
    for k, fraction in enumerate(fractions):
        lines.append(f".param rl{k + 1}={{rdc/{_number(fraction)}}}")
    deeper = [float(fractions[k + 1:].sum()) for k in range(len(fractions))]
    internal = []
    for k in range(len(fractions) - 1):
        gap = float(centres[k + 1] - centres[k])
        lines.append(f".param ll{k + 1}={{rscale*mu0*track*{_number(gap)}*t2/2/(2*wu)*1e-6}}")
        internal.append(f"ll{k + 1}*{_number(deeper[k] ** 2)}")
    lines.append(f".param lint={{{'+'.join(internal)}}}")
    lines += [
        "* lext is the series inductance of the leads and traces outside the IND outline.",
        ".param lser={kself*l_own+kmutual*lshared-lint+lext}",
        f".param nvia={{pow(max(floor((wu-{2 * TOPVIA2.margin:g}+{TOPVIA2.space:g})"
        f"/{TOPVIA2.size + TOPVIA2.space:g}),1),2)}}",
        ".param bridge={(2+sqrt(2))*wu+2*su}",
        ".param rx={max(rscale*rser*(n-1)*((rsh1-rsh2)*bridge/wu+2*rvia/nvia),1e-6)}",
        ".param tcx={(n-1)*((rsh1*tcm1-rsh2*tcm2)*bridge/wu+2*rvia*tcm1/nvia)/max((n-1)*((rsh1-rsh2)*bridge/wu+2*rvia/nvia),1e-6)}",
        "",
        "* TURN TO TURN AND CROSSOVER",
        ".param c_couple={(0.03*wu/h2+0.83*t2/h2-0.07*pow(t2/h2,0.222))*pow(su/h2,-1.34)*eps_ox*1e-6}",
        ".param gaps={oct*((n-1)*(du+2*wu+su)+(n-1)*(n-2)*(wu+su))}",
        ".param cturns={(c_couple*gaps+(n-1)*eps_ox/(hx*1e-6)*1e-12*sqrt(2)*wu*wu)/(n*n)}",
        "",
        "* OXIDE AND SUBSTRATE, HALF AT EACH LEAD",
        ".param cox={eps_ox/(h2*1e-6)*1e-12*track*wu+1.4*pow(t2/h2,0.222)*eps_ox*1e-6*oct*(du+outer)}",
        ".param footprint={track*wu/2*1e-12}",
        ".param rad={oct*(outer+du)/2*1e-6/(2*pi_)} band={(outer-du)/2*1e-6}",
        ".param c_geometric={min(2*pi_*pi_*eps_si*rad/ln(32*rad/band),4*sqrt(2*(sqrt(2)-1)*outer*outer*1e-12/pi_)*eps_si)/2}",
        ".param repi={epi/(sig_epi*footprint)} cepi={eps_si*footprint/epi}",
        ".param rbulk={eps_si/(sig_bulk*c_geometric)}",
        "",
        "* SERIES BRANCH",
        "Rl1 la x1 {rl1} tc1={tcm2}",
    ]
    for k in range(1, len(fractions)):
        top = "la" if k == 1 else f"m{k - 1}"
        lines.append(f"Ll{k} {top} m{k} {{ll{k}}}")
        lines.append(f"Rl{k + 1} m{k} x1 {{rl{k + 1}}} tc1={{tcm2}}")
    lines += [
        "Lser x1 x2 {lser}",
        "Rx x2 lb {rx} tc1={tcx}",
        "Cturns la lb {cturns}",
        "",
        "* SHUNT TO THE SUBSTRATE",
    ]
    for node in ("la", "lb"):
        lines += [
            f"Cox_{node} {node} ox_{node} {{csub*cox/2}}",
            f"Repi_{node} ox_{node} epi_{node} {{repi}}",
            f"Cepi_{node} ox_{node} epi_{node} {{cepi}}",
            f"Rbulk_{node} epi_{node} sub {{rbulk}}",
            f"Cbulk_{node} epi_{node} sub {{c_geometric}}",
        ]
    lines += [
        ".ends inductor2",
        "",
        "* A straight TopMetal1 lead of length l beside its partner at the centre distance pitch, which",
        "* carries the return current. Its oxide and substrate network sits at node a.",
        ".subckt spiral_lead a b sub w=12u l=57u pitch=15u csub=1",
        ".param " + " ".join(f"{name}={_number(constants[name])}" for name in
                             ("mu0", "eps_ox", "eps_si", "pi_", "gmd_k", "t1", "h1", "rsh1", "epi", "sig_epi", "sig_bulk",
                              "tcm1")),
        ".param wu={w*1e6} lu={l*1e6} pu={pitch*1e6}",
        ".param g1={gmd_k*(wu+t1)} q1={lu/g1} q2={lu/pu}",
        ".param lself={2e-7*lu*1e-6*(ln(q1+sqrt(1+q1*q1))-sqrt(1+1/(q1*q1))+1/q1)}",
        ".param lpair={2e-7*lu*1e-6*(ln(q2+sqrt(1+q2*q2))-sqrt(1+1/(q2*q2))+1/q2)}",
        ".param cox={eps_ox/(h1*1e-6)*1e-12*lu*wu+2*1.4*pow(t1/h1,0.222)*eps_ox*1e-6*lu}",
        ".param footprint={lu*wu*1e-12} c_geometric={pi_*eps_si*lu*1e-6/ln(4*lu/wu)}",
        "R1 a x {rsh1*lu/wu} tc1={tcm1}",
        "L1 x b {lself-lpair}",
        "Cox a ox {csub*cox}",
        "Repi ox epi {epi/(sig_epi*footprint)}",
        "Cepi ox epi {eps_si*footprint/epi}",
        "Rbulk epi sub {eps_si/(sig_bulk*c_geometric)}",
        "Cbulk epi sub {c_geometric}",
        ".ends spiral_lead",
    ]
    return "\n".join(lines) + "\n"


def lib_factors(path=None):
    """kself and kmutual as the committed library holds them."""
    path = Path(path) if path else ROOT / LIB
    if not path.is_file():
        raise SpiralError(f"{path} is missing: run make models")
    text = path.read_text()
    match = re.search(r"^\.param kself=(\S+) kmutual=(\S+)$", text, re.MULTILINE)
    if not match:
        raise SpiralError(f"{path} holds no kself and kmutual")
    return float(match.group(1)), float(match.group(2))


def write_lib(path=LIB, kit="ihp-sg13g2", factors=None):
    stack = load_stack(kit)
    factors = factors or fit_factors(stack.thickness_um["TopMetal2"])
    path = Path(path)
    _atomic(path, lambda temporary: Path(temporary).write_text(lib_text(stack, factors)))
    return path, factors
