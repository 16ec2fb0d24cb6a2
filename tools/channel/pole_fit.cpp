#include "pole_fit.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace channel {

namespace {

constexpr int fit_points_per_decade = 40;

std::vector<double> band_frequencies(double low, double high)
{
    const int count = static_cast<int>(std::ceil(std::log10(high / low) * fit_points_per_decade)) + 1;
    std::vector<double> frequencies(count);
    for (int i = 0; i < count; ++i)
        frequencies[i] = low * std::pow(high / low, static_cast<double>(i) / (count - 1));
    return frequencies;
}

// Least squares on the columns in the passive set only; normal equations, fine for a dozen columns.
std::vector<double> passive_solution(const std::vector<double>& a, int rows, int cols,
                                     const std::vector<double>& b, const std::vector<bool>& passive)
{
    std::vector<int> index;
    for (int c = 0; c < cols; ++c)
        if (passive[c])
            index.push_back(c);
    const int n = static_cast<int>(index.size());
    Matrix normal(n, n);
    Matrix right(n, 1);
    for (int i = 0; i < n; ++i) {
        for (int j = 0; j < n; ++j) {
            double sum = 0.0;
            for (int r = 0; r < rows; ++r)
                sum += a[r * cols + index[i]] * a[r * cols + index[j]];
            normal(i, j) = sum;
        }
        double sum = 0.0;
        for (int r = 0; r < rows; ++r)
            sum += a[r * cols + index[i]] * b[r];
        right(i, 0) = sum;
    }
    std::vector<double> x(cols, 0.0);
    if (n == 0)
        return x;
    const Matrix solution = solve(normal, right);
    for (int i = 0; i < n; ++i)
        x[index[i]] = solution(i, 0).real();
    return x;
}

PoleFit fit_real_columns(const std::vector<double>& frequencies,
                         const std::function<void(double, std::vector<Complex>&)>& columns,
                         const std::function<Complex(double)>& target, int cols)
{
    const int points = static_cast<int>(frequencies.size());
    const int rows = 2 * points;
    std::vector<double> a(static_cast<std::size_t>(rows) * cols);
    std::vector<double> b(rows);
    std::vector<Complex> row(cols);
    for (int p = 0; p < points; ++p) {
        // Real and imaginary parts are each weighted by their own size, because the loss part
        // of the permittivity is fifty times smaller than the rest.
        const Complex value = target(frequencies[p]);
        const double real_weight = 1.0 / std::abs(value.real());
        const double imag_weight = 1.0 / std::abs(value.imag());
        columns(frequencies[p], row);
        for (int c = 0; c < cols; ++c) {
            a[(2 * p) * cols + c] = row[c].real() * real_weight;
            a[(2 * p + 1) * cols + c] = row[c].imag() * imag_weight;
        }
        b[2 * p] = value.real() * real_weight;
        b[2 * p + 1] = value.imag() * imag_weight;
    }
    const std::vector<double> x = nonnegative_least_squares(a, rows, cols, b);

    PoleFit fit;
    fit.residues = x;
    for (int p = 0; p < points; ++p) {
        columns(frequencies[p], row);
        Complex model = 0.0;
        for (int c = 0; c < cols; ++c)
            model += x[c] * row[c];
        const Complex value = target(frequencies[p]);
        const double error = std::max(std::abs(model.real() - value.real()) / std::abs(value.real()),
                                      std::abs(model.imag() - value.imag()) / std::abs(value.imag()));
        fit.worst_relative_error = std::max(fit.worst_relative_error, error);
    }
    return fit;
}

}  // namespace

std::vector<double> nonnegative_least_squares(const std::vector<double>& a, int rows, int cols,
                                              const std::vector<double>& b)
{
    std::vector<double> x(cols, 0.0);
    std::vector<bool> passive(cols, false);

    auto gradient = [&](std::vector<double>& w) {
        for (int c = 0; c < cols; ++c) {
            double sum = 0.0;
            for (int r = 0; r < rows; ++r) {
                double residual = b[r];
                for (int k = 0; k < cols; ++k)
                    residual -= a[r * cols + k] * x[k];
                sum += a[r * cols + c] * residual;
            }
            w[c] = sum;
        }
    };

    std::vector<double> w(cols);
    for (int outer = 0; outer < 3 * cols + 10; ++outer) {
        gradient(w);
        int best = -1;
        for (int c = 0; c < cols; ++c)
            if (!passive[c] && w[c] > 1e-12 && (best < 0 || w[c] > w[best]))
                best = c;
        if (best < 0)
            return x;
        passive[best] = true;

        // step back toward the feasible set while a passive coefficient goes negative
        for (int inner = 0; inner < cols + 1; ++inner) {
            const std::vector<double> z = passive_solution(a, rows, cols, b, passive);
            bool feasible = true;
            for (int c = 0; c < cols; ++c)
                if (passive[c] && z[c] <= 0.0)
                    feasible = false;
            if (feasible) {
                x = z;
                break;
            }
            double alpha = 1.0;
            for (int c = 0; c < cols; ++c)
                if (passive[c] && z[c] <= 0.0)
                    alpha = std::min(alpha, x[c] / (x[c] - z[c]));
            for (int c = 0; c < cols; ++c) {
                x[c] += alpha * (z[c] - x[c]);
                if (passive[c] && x[c] <= 1e-15) {
                    passive[c] = false;
                    x[c] = 0.0;
                }
            }
        }
    }
    throw std::runtime_error("nonnegative least squares did not converge");
}

std::vector<double> geometric_poles(double lowest, double highest, int count)
{
    std::vector<double> poles(count);
    for (int k = 0; k < count; ++k)
        poles[k] = count == 1 ? lowest : lowest * std::pow(highest / lowest, static_cast<double>(k) / (count - 1));
    return poles;
}

PoleFit fit_skin(const std::vector<double>& poles, double band_low, double band_high)
{
    const int cols = static_cast<int>(poles.size());
    auto columns = [&](double f, std::vector<Complex>& row) {
        for (int k = 0; k < cols; ++k) {
            const Complex s(0.0, f / poles[k]);
            row[k] = s / (1.0 + s);
        }
    };
    auto target = [](double f) { return std::sqrt(f) * Complex(1.0, 1.0); };
    PoleFit fit = fit_real_columns(band_frequencies(band_low, band_high), columns, target, cols);
    fit.pole_frequencies = poles;
    return fit;
}

PoleFit fit_dielectric(const std::function<Complex(double)>& kappa, const std::vector<double>& poles,
                       double band_low, double band_high)
{
    const int cols = static_cast<int>(poles.size()) + 1;
    auto columns = [&](double f, std::vector<Complex>& row) {
        row[0] = 1.0;
        for (int k = 0; k + 1 < cols; ++k)
            row[k + 1] = 1.0 / (1.0 + Complex(0.0, f / poles[k]));
    };
    PoleFit fit = fit_real_columns(band_frequencies(band_low, band_high), columns, kappa, cols);
    fit.constant = fit.residues.front();
    fit.residues.erase(fit.residues.begin());
    fit.pole_frequencies = poles;
    return fit;
}

Complex skin_model(const PoleFit& fit, double frequency)
{
    Complex sum = 0.0;
    for (std::size_t k = 0; k < fit.residues.size(); ++k) {
        const Complex s(0.0, frequency / fit.pole_frequencies[k]);
        sum += fit.residues[k] * s / (1.0 + s);
    }
    return sum;
}

Complex dielectric_model(const PoleFit& fit, double frequency)
{
    Complex sum = fit.constant;
    for (std::size_t k = 0; k < fit.residues.size(); ++k)
        sum += fit.residues[k] / (1.0 + Complex(0.0, frequency / fit.pole_frequencies[k]));
    return sum;
}

}  // namespace channel
