#include <functional>
#include <iostream>
#include <map>
#include <string>

#include "logic_port.hpp"
#include "registers.hpp"

using namespace tristeq;

namespace {

int failures = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        ++failures;
        std::cout << "FAIL: " << what << "\n";
    }
}

void idle_word(LogicPort& port)
{
    port.start_word(0, 0);
    port.finish_word({0, 0, 0}, {0, 0, 0});
}

void write_register(LogicPort& port, std::uint8_t address, std::uint32_t value)
{
    port.request_write(address, value);
    idle_word(port);
}

std::uint32_t read_register(LogicPort& port, std::uint8_t address)
{
    port.request_read(address);
    idle_word(port);
    return port.read_data();
}

void reset_codes()
{
    LogicPort port;
    const LaneCodes codes = port.codes();
    check(codes.ctle_code == 8, "reset CTLE code 8");
    check(codes.vga_gain == 0 && !codes.mute, "reset VGA gain 0, not muted");
    check(codes.pi_code_d == 0 && codes.pi_code_m == 0, "reset PI codes 0");
    check(codes.trim == std::array<int, 4>{0, 0, 0, 0}, "reset trims 0");
}

void register_id()
{
    LogicPort port;
    for (int n = 0; n < 4; ++n)
        idle_word(port);
    check(read_register(port, registers::id) == registers::logic_id, "identification register");
    write_register(port, registers::ovr_codes, 0x00002a05u);
    check((read_register(port, registers::ovr_codes) & 0x7f7f7f0fu) == 0x00002a05u, "override register reads back");
}

void pi_override_all_codes()
{
    LogicPort port;
    for (int n = 0; n < 4; ++n)
        idle_word(port);
    write_register(port, registers::ovr_codes, 0);
    write_register(port, registers::control, registers::check_enable | registers::ovr_pi_d | registers::ovr_pi_m);

    // up through every code and down again: the logic's encoders against the model's decoder
    for (int pass = 0; pass < 2; ++pass)
        for (int k = 0; k < 128; ++k) {
            const int code = pass == 0 ? k : 127 - k;
            write_register(port, registers::ovr_pi, static_cast<std::uint32_t>(code));
            int words = 0;
            while (port.codes().pi_code_d != code && words < 256) {
                idle_word(port);
                ++words;
            }
            const LaneCodes codes = port.codes();
            check(codes.pi_code_d == code, "data PI decodes to override code " + std::to_string(code));
            idle_word(port);
            check(port.codes().pi_code_m == code, "monitor PI at offset 0 decodes to " + std::to_string(code));
            check((read_register(port, registers::pi) & 0x7fu) == static_cast<std::uint32_t>(code),
                  "PI register reads code " + std::to_string(code));
        }
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_logic_port CASE REPOSITORY\n";
        return 2;
    }
    const std::map<std::string, std::function<void()>> cases = {
        {"reset_codes", reset_codes},
        {"register_id", register_id},
        {"pi_override_all_codes", pi_override_all_codes},
    };
    const auto found = cases.find(argv[1]);
    if (found == cases.end()) {
        std::cerr << "test_logic_port: no case " << argv[1] << "\n";
        return 2;
    }
    try {
        found->second();
    } catch (const std::exception& error) {
        std::cout << "FAIL: " << argv[1] << " raised: " << error.what() << "\n";
        return 1;
    }
    if (failures > 0) {
        std::cout << failures << " check(s) failed in " << argv[1] << "\n";
        return 1;
    }
    std::cout << argv[1] << " passed\n";
    return 0;
}
