# ==============================================================================
# model_terms.py : symbolic check of the model's equations
# ==============================================================================
# Solves the half-circuit's nodal equations with sympy and compares the
# result with equations (1) to (17) as coded, with the terms settled in
# doc/model_terms.md. Prints "match" or the differences; exits 1 on any.
import sys

import sympy as sp

s, vin = sp.symbols("s vin")
G01, C02, G03, C03 = sp.symbols("G01 C02 G03 C03", positive=True)
gm1, gm3, Cdg1, Cdg3, RC, CC = sp.symbols("gm1B gm3B Cdg1B Cdg3B RCB CCB", positive=True)
v1, vx, vo = sp.symbols("v1 vx vo")

# currents leaving nodes 1, x and o
equations = [
    G01 * v1 + s * C02 * v1 + s * Cdg1 * (v1 - vin) + gm1 * vin + s * Cdg3 * (v1 - vo) + (v1 - vx) / RC,
    (vx - v1) / RC + s * CC * (vx - vo),
    G03 * vo + s * C03 * vo + gm3 * v1 + s * Cdg3 * (vo - v1) + s * CC * (vo - vx),
]
solution = sp.solve(equations, [v1, vx, vo], dict=True)[0]
numerator, denominator = sp.fraction(sp.together(sp.simplify(solution[vo] / vin)))

# equations (5) to (15) and (17) as coded
A = gm3 + G01 + G03
B = Cdg1 + C02 + C03
K = Cdg1 * G03 + C02 * G03 + C03 * G01
D = G01 * G03
E = (Cdg1 + C02) * C03
CT = Cdg3 + CC
A2 = RC * CC * Cdg3
A1 = CT - gm3 * RC * CC
B3 = RC * CC * (E + Cdg3 * B)
B2 = E + RC * CC * Cdg3 * A + B * CT + K * RC * CC
B1 = K + D * RC * CC + A * CT

scale = sp.simplify(sp.Poly(sp.expand(denominator), s).coeff_monomial(1) / D)
differences = [
    sp.simplify(sp.expand(denominator / scale - (B3 * s**3 + B2 * s**2 + B1 * s + D))),
    sp.simplify(sp.expand(numerator / scale - (Cdg1 * s - gm1) * (A2 * s**2 + A1 * s - gm3))),
]
if any(difference != 0 for difference in differences):
    print("differences:", differences)
    sys.exit(1)
print("match")
