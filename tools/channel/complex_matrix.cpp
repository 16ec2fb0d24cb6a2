#include "complex_matrix.hpp"

#include <cmath>
#include <stdexcept>
#include <utility>

namespace channel {

Matrix::Matrix(int rows, int cols)
    : rows_(rows), cols_(cols), data_(static_cast<std::size_t>(rows) * cols) {}

Matrix Matrix::identity(int n)
{
    Matrix m(n, n);
    for (int i = 0; i < n; ++i)
        m(i, i) = 1.0;
    return m;
}

Matrix Matrix::block(int row, int col, int rows, int cols) const
{
    Matrix part(rows, cols);
    for (int r = 0; r < rows; ++r)
        for (int c = 0; c < cols; ++c)
            part(r, c) = (*this)(row + r, col + c);
    return part;
}

void Matrix::set_block(int row, int col, const Matrix& part)
{
    for (int r = 0; r < part.rows(); ++r)
        for (int c = 0; c < part.cols(); ++c)
            (*this)(row + r, col + c) = part(r, c);
}

double Matrix::norm_inf() const
{
    double worst = 0.0;
    for (int r = 0; r < rows_; ++r) {
        double sum = 0.0;
        for (int c = 0; c < cols_; ++c)
            sum += std::abs((*this)(r, c));
        worst = std::max(worst, sum);
    }
    return worst;
}

static void require_same_shape(const Matrix& a, const Matrix& b)
{
    if (a.rows() != b.rows() || a.cols() != b.cols())
        throw std::logic_error("matrix shapes differ");
}

Matrix operator+(const Matrix& a, const Matrix& b)
{
    require_same_shape(a, b);
    Matrix sum(a.rows(), a.cols());
    for (int r = 0; r < a.rows(); ++r)
        for (int c = 0; c < a.cols(); ++c)
            sum(r, c) = a(r, c) + b(r, c);
    return sum;
}

Matrix operator-(const Matrix& a, const Matrix& b)
{
    require_same_shape(a, b);
    Matrix difference(a.rows(), a.cols());
    for (int r = 0; r < a.rows(); ++r)
        for (int c = 0; c < a.cols(); ++c)
            difference(r, c) = a(r, c) - b(r, c);
    return difference;
}

Matrix operator*(const Matrix& a, const Matrix& b)
{
    if (a.cols() != b.rows())
        throw std::logic_error("matrix product shapes differ");
    Matrix product(a.rows(), b.cols());
    for (int r = 0; r < a.rows(); ++r)
        for (int k = 0; k < a.cols(); ++k) {
            const Complex left = a(r, k);
            if (left == Complex(0.0))
                continue;
            for (int c = 0; c < b.cols(); ++c)
                product(r, c) += left * b(k, c);
        }
    return product;
}

Matrix operator*(Complex k, const Matrix& a)
{
    Matrix scaled(a.rows(), a.cols());
    for (int r = 0; r < a.rows(); ++r)
        for (int c = 0; c < a.cols(); ++c)
            scaled(r, c) = k * a(r, c);
    return scaled;
}

Matrix solve(Matrix a, Matrix b)
{
    const int n = a.rows();
    if (a.cols() != n || b.rows() != n)
        throw std::logic_error("solve needs a square system");

    // forward elimination
    for (int k = 0; k < n; ++k) {
        int pivot = k;
        for (int r = k + 1; r < n; ++r)
            if (std::abs(a(r, k)) > std::abs(a(pivot, k)))
                pivot = r;
        if (std::abs(a(pivot, k)) == 0.0 || !std::isfinite(std::abs(a(pivot, k))))
            throw std::runtime_error("singular matrix in line model");
        if (pivot != k) {
            for (int c = 0; c < n; ++c)
                std::swap(a(k, c), a(pivot, c));
            for (int c = 0; c < b.cols(); ++c)
                std::swap(b(k, c), b(pivot, c));
        }
        for (int r = k + 1; r < n; ++r) {
            const Complex factor = a(r, k) / a(k, k);
            if (factor == Complex(0.0))
                continue;
            for (int c = k; c < n; ++c)
                a(r, c) -= factor * a(k, c);
            for (int c = 0; c < b.cols(); ++c)
                b(r, c) -= factor * b(k, c);
        }
    }

    // back substitution
    for (int k = n - 1; k >= 0; --k)
        for (int c = 0; c < b.cols(); ++c) {
            Complex sum = b(k, c);
            for (int j = k + 1; j < n; ++j)
                sum -= a(k, j) * b(j, c);
            b(k, c) = sum / a(k, k);
        }
    return b;
}

Matrix inverse(const Matrix& a)
{
    return solve(a, Matrix::identity(a.rows()));
}

}  // namespace channel
