#ifndef FOSTILE_H
#define FOSTILE_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

enum fostile_result {
    FOSTILE_OK = 0,
    FOSTILE_REFERENCE_RECOVERED = 1,
    FOSTILE_BAD_ARGUMENT = 2,
    FOSTILE_BUS_ERROR = 3,
    FOSTILE_WAIT_ERROR = 4,
    FOSTILE_TIMEOUT = 5,
    FOSTILE_CALIBRATION_FAILED = 6,
    FOSTILE_REFERENCE_LOST = 7,
    FOSTILE_BUSY = 8
};

/* each callback returns 0 on success, anything else for a failed transfer or wait */
typedef int (*fostile_read32)(void *context, uint32_t address, uint32_t *data);
typedef int (*fostile_write32)(void *context, uint32_t address, uint32_t data);
typedef int (*fostile_wait)(void *context, uint32_t microseconds);

struct fostile_bus {
    fostile_read32 read32;
    fostile_write32 write32;
    fostile_wait wait;
    void *context;
};

struct fostile_limits {
    uint32_t poll_us;
    uint32_t step_polls;
    uint32_t command_polls;
    uint32_t search_polls;
    uint32_t lock_polls;
    uint32_t reference_polls;
    uint32_t steady_polls;
};

struct fostile {
    uint32_t magic;
    uint32_t base;
    struct fostile_bus bus;
    struct fostile_limits limits;
    uint32_t status;
    uint32_t reference_losses;
};

#define FOSTILE_N_MIN 6u
#define FOSTILE_N_MAX 12u

int fostile_init(struct fostile *device, const struct fostile_bus *bus, uint32_t base);
int fostile_bring_up(struct fostile *device, uint32_t ratio);
int fostile_set_ratio(struct fostile *device, uint32_t ratio);
int fostile_search(struct fostile *device);
int fostile_check(struct fostile *device);

uint32_t fostile_status(const struct fostile *device);
uint32_t fostile_reference_losses(const struct fostile *device);
uint32_t fostile_handle_size(void);
const char *fostile_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
