#include "fostile.h"

#include <stddef.h>

#define MAGIC 0x46535431u

#define CTRL 0x00u
#define CMD 0x04u
#define STATUS 0x08u
#define LIVE 0x0cu

#define CTRL_N_MASK 0xfu
#define CMD_SEARCH 0x2u

#define STATUS_LOCK 0x01u
#define STATUS_LOL 0x02u
#define STATUS_REF_LOST 0x04u
#define STATUS_CAL_FAIL 0x08u
#define STATUS_BUSY 0x10u
#define STATUS_PENDING 0x20u
#define STATUS_GOOD 0x40u

#define LIVE_N_SHIFT 24
#define LIVE_N_MASK 0xfu

/*
 * a search took 5.9 ms and lock 100 us in the logic bench, so each bound is over twice that;
 * good came 1.8 to 2.4 us after an N step there, which 1000 reads without waits outlast
 */
static const struct fostile_limits default_limits = {
    10,   /* poll_us */
    1000, /* step_polls */
    20,   /* command_polls */
    1500, /* search_polls */
    50,   /* lock_polls */
    100,  /* reference_polls */
    2     /* steady_polls */
};

static int usable(const struct fostile *device)
{
    return device != NULL && device->magic == MAGIC;
}

static int ratio_valid(uint32_t ratio)
{
    return ratio >= FOSTILE_N_MIN && ratio <= FOSTILE_N_MAX;
}

static int read_register(struct fostile *device, uint32_t offset, uint32_t *data)
{
    if (device->bus.read32(device->bus.context, device->base + offset, data) != 0)
        return FOSTILE_BUS_ERROR;
    return FOSTILE_OK;
}

static int write_register(struct fostile *device, uint32_t offset, uint32_t data)
{
    if (device->bus.write32(device->bus.context, device->base + offset, data) != 0)
        return FOSTILE_BUS_ERROR;
    return FOSTILE_OK;
}

static int idle(struct fostile *device)
{
    if (device->bus.wait(device->bus.context, device->limits.poll_us) != 0)
        return FOSTILE_WAIT_ERROR;
    return FOSTILE_OK;
}

static int read_status(struct fostile *device)
{
    return read_register(device, STATUS, &device->status);
}

/* a write to CTRL or CMD stays pending while the reference is lost */
static int wait_taken(struct fostile *device)
{
    uint32_t polls;
    int result;

    for (polls = 0; polls <= device->limits.command_polls + device->limits.reference_polls;
         polls++) {
        result = read_status(device);
        if (result != FOSTILE_OK)
            return result;
        if ((device->status & STATUS_PENDING) == 0)
            return FOSTILE_OK;
        result = idle(device);
        if (result != FOSTILE_OK)
            return result;
    }
    return (device->status & STATUS_REF_LOST) ? FOSTILE_REFERENCE_LOST : FOSTILE_TIMEOUT;
}

/*
 * polls with the reference present count against budget, and polls without it against
 * the reference bound, so every call ends within budget + reference_polls + 1 polls
 */
static int wait_ready(struct fostile *device, uint32_t budget, uint32_t ratio, int need_busy)
{
    uint32_t polls = 0;
    uint32_t absent = 0;
    uint32_t steady = 0;
    uint32_t live;
    int seen_busy = 0;
    int was_lost = -1;
    int result;

    for (;;) {
        result = read_status(device);
        if (result != FOSTILE_OK)
            return result;

        if (device->status & STATUS_BUSY)
            seen_busy = 1;

        if (device->status & STATUS_REF_LOST) {
            /* the flag is also set from reset until the ring first runs */
            if (was_lost == 0 || (was_lost < 0 && !(device->status & STATUS_BUSY)))
                device->reference_losses++;
            was_lost = 1;
            steady = 0;
            if (++absent > device->limits.reference_polls)
                return FOSTILE_REFERENCE_LOST;
        } else {
            was_lost = 0;
            if (device->status & STATUS_BUSY) {
                steady = 0;
            } else if (device->status & STATUS_CAL_FAIL) {
                return FOSTILE_CALIBRATION_FAILED;
            } else if ((device->status & (STATUS_LOCK | STATUS_GOOD | STATUS_LOL)) ==
                           (STATUS_LOCK | STATUS_GOOD) &&
                       (seen_busy || !need_busy)) {
                result = read_register(device, LIVE, &live);
                if (result != FOSTILE_OK)
                    return result;
                if (((live >> LIVE_N_SHIFT) & LIVE_N_MASK) == ratio)
                    steady++;
                else
                    steady = 0;
                if (steady > device->limits.steady_polls)
                    return FOSTILE_OK;
            } else {
                steady = 0;
            }
            if (++polls > budget)
                return FOSTILE_TIMEOUT;
        }

        result = idle(device);
        if (result != FOSTILE_OK)
            return result;
    }
}

static int send_ratio(struct fostile *device, uint32_t ratio)
{
    uint32_t control;
    int result;

    result = read_register(device, CTRL, &control);
    if (result != FOSTILE_OK)
        return result;
    control = (control & ~CTRL_N_MASK) | ratio;
    return write_register(device, CTRL, control);
}

static int write_ratio(struct fostile *device, uint32_t ratio)
{
    int result;

    result = send_ratio(device, ratio);
    if (result != FOSTILE_OK)
        return result;
    return wait_taken(device);
}

/*
 * The controller clears good when it takes a new N, and STATUS shows pending until that is
 * seen, so good with pending low is good at the new N. The reads run back to back, because
 * the step takes about 2 us and the wait callback's unit is 1 us. Anything else seen (a
 * slip, a search rerun, a lost reference) and a step that is not good within step_polls
 * reads are left to the ordinary waits.
 */
static int wait_step(struct fostile *device, uint32_t ratio)
{
    uint32_t polls;
    uint32_t flags;
    int result;

    for (polls = 0; polls < device->limits.step_polls; polls++) {
        result = read_status(device);
        if (result != FOSTILE_OK)
            return result;
        flags = device->status & (STATUS_LOCK | STATUS_LOL | STATUS_REF_LOST | STATUS_CAL_FAIL |
                                  STATUS_BUSY | STATUS_PENDING | STATUS_GOOD);
        if (flags == (STATUS_LOCK | STATUS_GOOD))
            return FOSTILE_OK;
        if (flags & ~(STATUS_LOCK | STATUS_PENDING | STATUS_GOOD))
            break;
    }
    result = wait_taken(device);
    if (result != FOSTILE_OK)
        return result;
    return wait_ready(device, device->limits.lock_polls, ratio, 0);
}

int fostile_init(struct fostile *device, const struct fostile_bus *bus, uint32_t base)
{
    if (device == NULL)
        return FOSTILE_BAD_ARGUMENT;
    device->magic = 0;
    if (bus == NULL || bus->read32 == NULL || bus->write32 == NULL || bus->wait == NULL)
        return FOSTILE_BAD_ARGUMENT;
    device->base = base;
    device->bus = *bus;
    device->limits = default_limits;
    device->status = 0;
    device->reference_losses = 0;
    device->magic = MAGIC;
    return FOSTILE_OK;
}

int fostile_bring_up(struct fostile *device, uint32_t ratio)
{
    int result;

    if (!usable(device) || !ratio_valid(ratio))
        return FOSTILE_BAD_ARGUMENT;
    result = write_ratio(device, ratio);
    if (result != FOSTILE_OK)
        return result;
    return wait_ready(device, device->limits.search_polls + device->limits.lock_polls, ratio, 0);
}

int fostile_set_ratio(struct fostile *device, uint32_t ratio)
{
    int result;

    if (!usable(device) || !ratio_valid(ratio))
        return FOSTILE_BAD_ARGUMENT;
    result = read_status(device);
    if (result != FOSTILE_OK)
        return result;
    if (device->status & STATUS_BUSY)
        return FOSTILE_BUSY;
    if (device->status & STATUS_CAL_FAIL)
        return FOSTILE_CALIBRATION_FAILED;
    result = send_ratio(device, ratio);
    if (result != FOSTILE_OK)
        return result;
    return wait_step(device, ratio);
}

int fostile_search(struct fostile *device)
{
    uint32_t control;
    int result;

    if (!usable(device))
        return FOSTILE_BAD_ARGUMENT;
    result = read_register(device, CTRL, &control);
    if (result != FOSTILE_OK)
        return result;
    result = write_register(device, CMD, CMD_SEARCH);
    if (result != FOSTILE_OK)
        return result;
    result = wait_taken(device);
    if (result != FOSTILE_OK)
        return result;

    /* busy rises a reference cycle after the command is taken */
    result = idle(device);
    if (result != FOSTILE_OK)
        return result;
    return wait_ready(device, device->limits.search_polls + device->limits.lock_polls,
                      control & CTRL_N_MASK, 1);
}

int fostile_check(struct fostile *device)
{
    uint32_t control;
    uint32_t losses;
    int result;

    if (!usable(device))
        return FOSTILE_BAD_ARGUMENT;
    result = read_register(device, CTRL, &control);
    if (result != FOSTILE_OK)
        return result;
    losses = device->reference_losses;
    result = wait_ready(device, device->limits.search_polls + device->limits.lock_polls,
                        control & CTRL_N_MASK, 0);
    if (result == FOSTILE_OK && device->reference_losses != losses)
        return FOSTILE_REFERENCE_RECOVERED;
    return result;
}

uint32_t fostile_status(const struct fostile *device)
{
    return device == NULL ? 0 : device->status;
}

uint32_t fostile_reference_losses(const struct fostile *device)
{
    return device == NULL ? 0 : device->reference_losses;
}

uint32_t fostile_handle_size(void)
{
    return (uint32_t)sizeof(struct fostile);
}

const char *fostile_result_name(int result)
{
    switch (result) {
    case FOSTILE_OK:
        return "ok";
    case FOSTILE_REFERENCE_RECOVERED:
        return "reference recovered";
    case FOSTILE_BAD_ARGUMENT:
        return "bad argument";
    case FOSTILE_BUS_ERROR:
        return "bus error";
    case FOSTILE_WAIT_ERROR:
        return "wait error";
    case FOSTILE_TIMEOUT:
        return "timeout";
    case FOSTILE_CALIBRATION_FAILED:
        return "calibration failed";
    case FOSTILE_REFERENCE_LOST:
        return "reference lost";
    case FOSTILE_BUSY:
        return "busy";
    default:
        return "unknown";
    }
}
