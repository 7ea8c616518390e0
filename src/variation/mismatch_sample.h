#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "spice/deck_text.h"
#include "spice/runner.h"
#include "variation/device_sigma.h"

namespace idelcalc::variation {

constexpr int sample_devices = 300;

// the seed of a size's sample follows from the kit, the device kind and the size alone, so that a run
// over a few cells draws the same devices as a run over all of them; stream 1 is the check's seed, and
// stream 2 a second, independent seed of the same size for the reported larger samples
std::uint32_t sample_seed(const std::string& kit, const DeviceSize& size, int stream = 1);

// the name under which ngspice prints the instance parameter of sample device index (1-based)
std::string sample_vector(const kits::MismatchSubckt& subckt, int index);

// count copies of one device line under the kit's mismatch models, each with its own draw from
// ngspice's Monte Carlo at the given seed, and a print of the parameter each draw gave
spice::Deck sample_deck(const kits::Kit& kit, const kits::Corner& corner, const kits::MismatchModel& model,
                        const DeviceSize& size, spice::DeckTemplates& templates, const std::string& ngspice_version,
                        std::uint32_t seed, int count = sample_devices);

// the count values of a sample run's output, in device order; source names the output for errors
std::vector<double> read_sample(const std::string& output, const kits::MismatchSubckt& subckt, std::uint32_t seed, int count,
                                const std::string& source);

// the sample standard deviation, with the sample mean taken out
double spread(const std::vector<double>& values);

}  // namespace idelcalc::variation
