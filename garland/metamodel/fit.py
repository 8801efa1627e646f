"""Fit of the OTA's metamodel"""

import argparse
import sys
import warnings
from dataclasses import dataclass

import numpy
from sklearn.exceptions import ConvergenceWarning
from sklearn.neural_network import MLPRegressor

from garland.metamodel.inputs import FIGURES, INPUTS
from garland.metamodel.sample import TABLE, read_table
from garland.metamodel.score import baseline, r_squared, split

NEURONS = 4
SEED = 7
ITERATIONS = 5000


@dataclass(frozen=True)
class Figure:
    """One figure's network: y = mean + sigma * (b2 + sum_j w2_j tanh(b1_j + sum_i w1_ij x_i)), x in [-1, 1]."""

    name: str
    mean: float
    sigma: float
    hidden_weights: tuple
    hidden_biases: tuple
    output_weights: tuple
    output_bias: float


@dataclass
class Network:
    """The four figures' networks, their regressors, and how each scored."""

    figures: dict
    regressors: dict
    training_r2: dict
    held_out_r2: dict
    baseline_r2: dict
    rows: int
    failed: int


def scaled(points):
    """Each point's inputs mapped from their ranges onto [-1, 1], as an array of one row a point."""
    return numpy.array([[2 * (point[item.name] - item.least) / (item.most - item.least) - 1 for item in INPUTS]
                        for point in points])


def figure_of(name, regressor, mean, sigma):
    hidden, output = regressor.coefs_
    return Figure(name, float(mean), float(sigma),
                  tuple(tuple(float(value) for value in hidden[:, j]) for j in range(NEURONS)),
                  tuple(float(value) for value in regressor.intercepts_[0]),
                  tuple(float(value) for value in output[:, 0]), float(regressor.intercepts_[1][0]))


def predict(network, points):
    """Each figure at each point, through the regressors."""
    inputs = scaled(points)
    found = {}
    for name in FIGURES:
        figure = network.figures[name]
        found[name] = figure.mean + figure.sigma * network.regressors[name].predict(inputs)
    return found


def fit(rows, report=print):
    """The network of each figure, fitted on the ok training rows and scored on the ok held-out rows."""
    sets = split(rows)
    failed = sets.failed_training + sets.failed_held_out
    report(f"fitting on {len(sets.training)} training rows, scoring on {len(sets.held_out)} held-out rows, "
           f"{failed} failed row(s) left out")
    inputs = scaled(sets.training)
    network = Network({}, {}, {}, {}, {}, len(sets.training) + len(sets.held_out), failed)
    for name in FIGURES:
        values = numpy.array([row[name] for row in sets.training])
        mean, sigma = values.mean(), values.std()
        if sigma == 0:
            raise ValueError(f"{name} is the same on every training row")
        regressor = MLPRegressor(hidden_layer_sizes=(NEURONS,), activation="tanh", solver="lbfgs",
                                 random_state=SEED, max_iter=ITERATIONS)

        # Stop at the fixed count whether or not lbfgs has converged, so that every run gives the same weights
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ConvergenceWarning)
            regressor.fit(inputs, (values - mean) / sigma)

        network.figures[name] = figure_of(name, regressor, mean, sigma)
        network.regressors[name] = regressor

    # Score every figure
    training = predict(network, sets.training)
    held_out = predict(network, sets.held_out)
    for name in FIGURES:
        network.training_r2[name] = r_squared([row[name] for row in sets.training], list(training[name]))
        network.held_out_r2[name] = r_squared([row[name] for row in sets.held_out], list(held_out[name]))
        network.baseline_r2[name] = baseline(sets, name)
        report(f"{name}: R-squared {network.training_r2[name]:.4f} training, {network.held_out_r2[name]:.4f} held out, "
               f"{network.baseline_r2[name]:.4f} held out for a line in ibias_ua alone")
    return network


def fit_table(path=TABLE, report=print):
    report(f"reading {path}")
    return fit(read_table(path), report)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the OTA's metamodel and print its R-squared on both sets.")
    parser.add_argument("--table", default=TABLE)
    args = parser.parse_args(arguments)
    try:
        fit_table(args.table)
    except (OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
