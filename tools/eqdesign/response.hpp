// Channel tables, pulse responses and CTLE figures of merit
#pragma once

#include "model.hpp"

#include <functional>
#include <string>
#include <vector>

namespace eqdesign {

struct ChannelTable {
    std::string name;
    std::vector<double> frequency;
    std::vector<double> magnitudeDb;
    std::vector<double> phaseRad;
    double lossAt(double hz) const;
};

ChannelTable readChannelTable(const std::string& path);
ChannelTable channelFromFunction(const std::string& name, const std::function<cplx(double)>& s21,
                                 double maxHz, double stepHz);

struct PulseSettings {
    double unitInterval = 500e-12;
    double edge = 60e-12;
    double window = 64e-9;
    int points = 4096;
    int firstCursor = -2;
    int lastCursor = 5;
    double lossFrequency = 1e9;
};

// Channel, transmit pulse and edge on the analysis grid for one loss.
struct PulseSpectrum {
    std::vector<double> frequency;
    std::vector<cplx> value;
    double lossDb = 0;
};

PulseSpectrum buildSpectrum(const std::vector<ChannelTable>& channels, double lossDb,
                            const PulseSettings& settings);
PulseSpectrum buildSpectrum(const ChannelTable& channel, const PulseSettings& settings);

struct CursorSet {
    double peakTime = 0;
    double main = 0;
    std::vector<double> cursor;
    double isiSum() const;
};

using StageTransfer = std::function<cplx(double)>;

CursorSet cursors(const PulseSpectrum& spectrum, const std::vector<cplx>& equaliser,
                  const PulseSettings& settings);
std::vector<double> pulseSamples(const PulseSpectrum& spectrum, const std::vector<cplx>& equaliser,
                                 const PulseSettings& settings);

double groupDelay(const StageTransfer& transfer, double hz);
double gainDb(const StageTransfer& transfer, double hz);

void fft(std::vector<cplx>& data, bool inverse);

}
