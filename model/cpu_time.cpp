// ============================================================================
// cpu_time.cpp  Process CPU seconds for the model runner
// ============================================================================

#include <ctime>

extern "C" double cedrin_cpu_seconds() {
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}
