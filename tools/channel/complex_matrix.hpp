// Small dense complex matrices for the line model
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace channel {

using Complex = std::complex<double>;

class Matrix {
public:
    Matrix() = default;
    Matrix(int rows, int cols);

    static Matrix identity(int n);

    int rows() const { return rows_; }
    int cols() const { return cols_; }

    Complex& operator()(int r, int c) { return data_[static_cast<std::size_t>(r) * cols_ + c]; }
    const Complex& operator()(int r, int c) const { return data_[static_cast<std::size_t>(r) * cols_ + c]; }

    Matrix block(int row, int col, int rows, int cols) const;
    void set_block(int row, int col, const Matrix& part);
    double norm_inf() const;

private:
    int rows_ = 0;
    int cols_ = 0;
    std::vector<Complex> data_;
};

Matrix operator+(const Matrix& a, const Matrix& b);
Matrix operator-(const Matrix& a, const Matrix& b);
Matrix operator*(const Matrix& a, const Matrix& b);
Matrix operator*(Complex k, const Matrix& a);

// Solves a x = b by Gaussian elimination with partial pivoting; throws on a singular a.
Matrix solve(Matrix a, Matrix b);
Matrix inverse(const Matrix& a);

}  // namespace channel
