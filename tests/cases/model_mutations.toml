# ------------------------------------------------------------------------------
# model_mutations.toml    Single-line mutations of the model and noise code
# ------------------------------------------------------------------------------
# Each old text must occur exactly once in its file. tests/test_model_mutations.py
# applies one case to a copy of the package, and the tests of both modules must
# then fail. A case that they do not catch gets miss = "the reason" and stays.

# ---- Settling -------------------------------------------------------------------

[[mutation]]
file = "misfit/model.py"
old  = 'return target - step * math.exp(-time / tau)'
new  = 'return target - step * math.exp(-time / (2 * tau))'

[[mutation]]
file = "misfit/model.py"
old  = 'slewing = (abs(step) - linear) / slew'
new  = 'slewing = (abs(step) - linear) / (2 * slew)'

[[mutation]]
file = "misfit/model.py"
old  = 'return target - math.copysign(linear, step) * math.exp(-(time - slewing) / tau)'
new  = 'return target + math.copysign(linear, step) * math.exp(-(time - slewing) / tau)'

[[mutation]]
file = "misfit/model.py"
old  = 'band = accuracy * step'
new  = 'band = 2 * accuracy * step'

[[mutation]]
file = "misfit/model.py"
old  = 'name = max(errors, key=errors.get)'
new  = 'name = min(errors, key=errors.get)'

[[mutation]]
file = "misfit/model.py"
old  = 'settle_error(slew, tau, phase - delay)'
new  = 'settle_error(slew, tau, phase + delay)'

# ---- Charge equations -----------------------------------------------------------

[[mutation]]
file = "misfit/model.py"
old  = '+ c * sampled +'
new  = '- c * sampled +'

[[mutation]]
file = "misfit/model.py"
old  = '(c + f) * offset'
new  = '(c - f) * offset'

[[mutation]]
file = "misfit/model.py"
old  = '- a * held +'
new  = '+ a * held +'

[[mutation]]
file = "misfit/model.py"
old  = '+ (g + a) * offset)'
new  = '+ 2 * (g + a) * offset)'

[[mutation]]
file = "misfit/model.py"
old  = 'return d / (d + g + a), (b + f) / (b + f + c)'
new  = 'return (g + a) / (d + g + a), (b + f) / (b + f + c)'

[[mutation]]
file = "misfit/model.py"
old  = 'return d / (d + g + a), (b + f) / (b + f + c)'
new  = 'return d / (d + g + a), b / (b + f + c)'

[[mutation]]
file = "misfit/model.py"
old  = 'x2 = target + (1 - beta2) * error + state2'
new  = 'x2 = target + error + state2'

[[mutation]]
file = "misfit/model.py"
old  = 'x1 = target + (1 - beta1) * error + state1'
new  = 'x1 = target + error + state1'

[[mutation]]
file = "misfit/model.py"
old  = 'sampled = target + error + state1 + ground1'
new  = 'sampled = target + (1 - beta1) * error + state1 + ground1'

[[mutation]]
file = "misfit/model.py"
old  = 'target = oa1_target(caps, oa1.gain, x1, vin, held, oa1.offset)'
new  = 'target = oa1_target(caps, oa1.gain, x1, vin, x2, oa1.offset)'

[[mutation]]
file = "misfit/model.py"
old  = 'settle(x1, target, rates[0], oa1.tau, model.settle_time - oa1.delay)'
new  = 'settle(x1, target, rates[0], oa1.tau, model.settle_time + oa1.delay)'

[[mutation]]
file = "misfit/model.py"
old  = 'ratio = (f * (1 + k2) + c * k2) / c'
new  = 'ratio = (f * (1 + k2) - c * k2) / c'

[[mutation]]
file = "misfit/model.py"
old  = '(lsb / 2 + decision)'
new  = '(lsb + decision)'

# ---- Noise in the model ---------------------------------------------------------

[[mutation]]
file = "misfit/model.py"
old  = 'return BOLTZMANN * (temperature + 273.15) / capacitance'
new  = 'return 2 * BOLTZMANN * (temperature + 273.15) / capacitance'

[[mutation]]
file = "misfit/model.py"
old  = 'first = math.sqrt(2 * ktc_variance('
new  = 'first = math.sqrt(ktc_variance('

[[mutation]]
file = "misfit/model.py"
old  = '(rho * shared + math.sqrt(1 - rho * rho) * own)'
new  = '(-rho * shared + math.sqrt(1 - rho * rho) * own)'

[[mutation]]
file = "misfit/model.py"
old  = '+ 2 * covariance * float(np.sum(h["state1"] * h["ground1"]))'
new  = '+ covariance * float(np.sum(h["state1"] * h["ground1"]))'

[[mutation]]
file = "misfit/model.py"
old  = '"oa2_hold": oa2.hold_noise ** 2 * power["hold"]'
new  = '"oa2_hold": oa2.hold_noise ** 2 * power["state2"]'

[[mutation]]
file = "misfit/model.py"
old  = 'signal = (amplitude * abs(response(model, frequency, clock))) ** 2 / 2'
new  = 'signal = (amplitude * abs(response(model, frequency, clock))) ** 2'

[[mutation]]
file = "misfit/model.py"
old  = 'return 10 * math.log10(signal / rest), cycles * clock / count'
new  = 'return 20 * math.log10(signal / rest), cycles * clock / count'

[[mutation]]
file = "misfit/model.py"
old  = 'model.unit_sigma * math.sqrt(count)'
new  = 'model.unit_sigma * count'

# ---- Block figures --------------------------------------------------------------

[[mutation]]
file = "misfit/model.py"
old  = 'tau = (marks[1] - marks[0]) / math.log(10)'
new  = 'tau = (marks[1] - marks[0]) / math.log(100)'

[[mutation]]
file = "misfit/model.py"
old  = 'delay = marks[0] - start - settle_time(slew, tau, abs(step), 0.01)'
new  = 'delay = marks[0] - start - settle_time(slew, tau, abs(step), 0.001)'

[[mutation]]
file = "misfit/model.py"
old  = 'delay = marks[0] - start - settle_time(slew, tau, abs(step), 0.01)'
new  = 'delay = marks[0] - start + settle_time(slew, tau, abs(step), 0.01)'

[[mutation]]
file = "misfit/model.py"
old  = 'return own[worst_settling(own, phase)[0]]'
new  = 'return own[worst_settling(steps, phase)[0]]'

[[mutation]]
file = "misfit/model.py"
old  = 'correlation = covariance / math.sqrt(state * ground)'
new  = 'correlation = -covariance / math.sqrt(state * ground)'

[[mutation]]
file = "misfit/model.py"
old  = 'return float(min(widths))'
new  = 'return float(max(widths))'

# ---- Noise bench ----------------------------------------------------------------

[[mutation]]
file = "misfit/noise.py"
old  = 'x1 = x1 - a * sample / d + state1[n]'
new  = 'x1 = x1 + a * sample / d + state1[n]'

[[mutation]]
file = "misfit/noise.py"
old  = 'x1 = x1 - a * sample / d + state1[n]'
new  = 'x1 = x1 - a * x2 / d + state1[n]'

[[mutation]]
file = "misfit/noise.py"
old  = 'x2 = (b * x2 + c * v1) / (b + f) + state2[n]'
new  = 'x2 = (b * x2 + c * v1) / (b + c) + state2[n]'

[[mutation]]
file = "misfit/noise.py"
old  = 'v1 = x1 + direct1[n]'
new  = 'v1 = x1 - direct1[n]'

[[mutation]]
file = "misfit/noise.py"
old  = 'return (2 * kt * (g + a) / (d * d * unit_farad),'
new  = 'return (kt * (g + a) / (d * d * unit_farad),'

[[mutation]]
file = "misfit/noise.py"
old  = 'covariance = (variances["variance"] - state - ground) / 2'
new  = 'covariance = (variances["variance"] - state + ground) / 2'

[[mutation]]
file = "misfit/noise.py"
old  = '+ 2 * covariance * float(np.sum(h["state1"] * h["direct1"])))'
new  = '+ covariance * float(np.sum(h["state1"] * h["direct1"])))'

[[mutation]]
file = "misfit/noise.py"
old  = '"oa2_hold": variances["oa2_hold"]["variance"] * power["hold2"]'
new  = '"oa2_hold": variances["oa2_hold"]["variance"] * power["state2"]'

[[mutation]]
file = "misfit/noise.py"
old  = 'return total - left_out'
new  = 'return total + left_out'

[[mutation]]
file = "misfit/noise.py"
old  = 'xoa{3 - amp}'
new  = 'xoa{amp}'

[[mutation]]
file = "misfit/noise.py"
old  = 'return density ** 2 / (4 * BOLTZMANN * (temperature + 273.15) * ohm)'
new  = 'return density ** 2 / (2 * BOLTZMANN * (temperature + 273.15) * ohm)'

[[mutation]]
file = "misfit/noise.py"
old  = 'mismatch / math.sqrt(width * length)'
new  = 'mismatch / (width * length)'

[[mutation]]
file = "misfit/noise.py"
old  = 'figures[key] = float(found[1]) + factor * float(found[2])'
new  = 'figures[key] = float(found[1]) - factor * float(found[2])'

[[mutation]]
file = "misfit/noise.py"
old  = 'total += level * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)'
new  = 'total += level * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 2)'
